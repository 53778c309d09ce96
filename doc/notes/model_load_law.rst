The model's load trim law against the schematic
===============================================

Law
---

Each of the 31 switched units of the load adds nearly the same conductance across the load coil,
so the model scales its gain at load code c by (1 + g * 15) / (1 + g * c). Here g (LOAD_STEP) is
the conductance of one unit over that of the code-0 load, and 15 is the load code of the
current-trim mode, where GAIN_REF is fitted. The linearity bench fits g per corner by least
squares in dB to the schematic's S21 at load codes 0, 15 and 31 at the trimmed current code,
and prints the law's largest miss as load_fit_miss_db.

Check
-----

The linearity bench ran at tt and ff_cold on the working tree that became commit e28562b, with
a copy of signoff/lna.toml without its [[cell]] block, because the new load is not drawn yet:
`signoff sim lna_schematic.toml linearity --corner tt -j 1`, and the same at ff_cold.

These runs had the first sizes of the load (Rd0 4.2 um and units 8 um long) and a default load
code of 12, before the sizes changed for the package (note load_trim_range_package). The code
columns give the model's S21 less the transistors' at the held current code.

======== ======== ================ ========== =========== =========== =================
Corner   g        load_fit_miss_db Code 0     Code 12     Code 31     load_s21_error_db
======== ======== ================ ========== =========== =========== =================
tt       0.01479  0.019 dB         +0.013 dB  -0.006 dB   +0.012 dB   0.013 dB
ff_cold  0.01530  0.025 dB         +0.018 dB  -0.007 dB   +0.016 dB   0.018 dB
======== ======== ================ ========== =========== =========== =================

Note that without the layout the bench reads the schematic in place of the extracted macro, so
these errors show the law and its fit, not the layout. The ss corners were not run.
