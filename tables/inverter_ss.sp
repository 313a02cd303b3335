* Inverter delay at ss
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 125
.param supply=1.71

.control
set corner = ss
.endc

.include inverter.cir
.end
