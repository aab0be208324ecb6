Islark supply shift, gain change and offset: codes at both supply ends
* ----------------------------------------------------------------------------
* supply.sp -- ring frequency difference at each level, no datapath
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------

.param offset_only = 0
.param gain_only   = 0

.include supply_levels.inc

.end
