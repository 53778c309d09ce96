Device probes in a foreach loop
===============================

Symptom
-------

The first run of the branch-current deck stopped with "no such device or model name
m.xlna.xmacro.xcore.xm1_" for every finger that it summed.

Cause
-----

Inside a device probe ngspice left ``$n`` unsubstituted and cut the name short, so
``@m.xlna.xmacro.xcore.xm1_$n.msky130_fd_pr__nfet_01v8[id]`` lost the finger number.

Fix
---

The loop variable is written as ``{$n}``, which ngspice substitutes inside the probe's
name.
