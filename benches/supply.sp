Islark supply shift and offset: zero-input code against the span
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
