* OTA finger operating points at ff_cold
* ------------------------------------------------------------------------------
* points_ff_cold.sp    OTA finger operating points at ff_cold
* ------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp  -40
.param vdd = 3.6
.include ota_fingers.cir

.end
