* OTA finger operating points at ss_hot
* ------------------------------------------------------------------------------
* points_ss_hot.sp    OTA finger operating points at ss_hot
* ------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp  125
.param vdd = 3.0
.include ota_fingers.cir

.end
