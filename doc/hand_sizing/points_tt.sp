* OTA finger operating points at tt
* ------------------------------------------------------------------------------
* points_tt.sp    OTA finger operating points at tt
* ------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp  27
.param vdd = 3.3
.include ota_fingers.cir

.end
