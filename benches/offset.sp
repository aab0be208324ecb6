Islark offset: zero-input code at the corner's own supply
* ----------------------------------------------------------------------------
* offset.sp -- supply bench level of the recorded offset run
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------

.param offset_only = 1
.param gain_only   = 0

.include supply_levels.inc

.end
