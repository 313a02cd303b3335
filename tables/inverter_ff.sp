* Inverter delay at ff
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp -40
.param supply=1.89

.control
set corner = ff
.endc

.include inverter.cir
.end
