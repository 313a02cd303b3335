* Inverter delay at tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply=1.8

.control
set corner = tt
.endc

.include inverter.cir
.end
