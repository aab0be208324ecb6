Islark gain against supply: full-scale levels at 1.62 V and 1.98 V
* ----------------------------------------------------------------------------
* gain.sp -- supply bench levels of the recorded gain run
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------

.param offset_only = 0
.param gain_only   = 1

.include supply_levels.inc

.end
