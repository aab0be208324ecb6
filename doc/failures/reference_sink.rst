Ideal reference sink in power-down
==================================

The first benches drew the 1 uA reference from iref with an ideal current
source. With pd high the reference switch opens, and the ideal source drove
the pin to several volts below ground.

Cause
-----

An ideal current source has no compliance limit, which no host circuit
shares.

Fix
---

The benches sink the reference through a kit NMOS mirror fed from a supply
of its own, so the pin rests near ground in power-down and the host's
reference current stays out of the measured analog supply current.
