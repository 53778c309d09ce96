Macro bench without the wiring hook
===================================

Symptom
-------

The first run of macro_match stopped at once with ``unknown subckt: xlna.xwiring ...
macro_wiring``.

Cause
-----

The cell lna instantiates macro_wiring on the macro's ports, so that a configuration
that extracts one leaf can add the rest of the macro's wiring. A configuration that
extracts the whole macro must still define the subcircuit, empty.

Fix
---

signoff/lna_macro.toml includes benches/macro_wiring_extracted.spice beside the coil
model, as the configuration of the whole LNA does.
