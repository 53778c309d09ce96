Package sweep short of 10 GHz
=============================

Symptom
-------

The first run of the bench package at tt ended with the post script's error that case 0 spans 0.1
to 9.487 GHz, so no package row was measured.

Cause
-----

A decade sweep in ngspice stops at its last grid point below the stop frequency. From 3 GHz at 40
points a decade, 10 GHz falls between two points.

Fix
---

The top sweep stops at 10.2 GHz, and the post script still refuses a sweep that does not reach
10 GHz.
