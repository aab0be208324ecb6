Logic levels fixed while the supply moves
=========================================

The first supply bench stepped vdda from 1.62 V to 1.98 V with the clock,
en and pd sources still swinging to the corner's vdd. Its first run gave no
figure, and at 1.62 V the clock input would have sat 0.18 V above the rail.

Cause
-----

The stimulus sources were written with fixed amplitudes.

Fix
---

The shared drive file makes clock, en and pd from unit sources scaled by
v(vdda), so a bench can move the supply alone.
