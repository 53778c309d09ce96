Macro written from a truncated block
====================================

Symptom
-------

KLayout could not read the macro's GDS (``Invalid record or data type ... cell=lna_bias``),
yet the build had passed. Magic's log of the macro held ``Error while reading cell
"lna_bias": Unexpected EOF``.

Cause
-----

build/layout/lna_bias.gds was being rewritten by a build of lna_bias while the macro
script read it. Magic reports a truncated GDS, reads on, and writes the part it has into
the macro.

Fix
---

The macro script checks that every block's GDS ends in the ENDLIB record and stops with
an error otherwise, so the build fails and is run again once the block is written.
