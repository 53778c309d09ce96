Input ground merged into vss by the substrate
=============================================

Symptom
-------

The first cut of the pin vss_in labelled the core's whole vss port, the substrate ring and the
replica's source bank together. The extracted macro had no net vss_in; the label had merged into
vss.

Cause
-----

The core's ring taps the p-substrate, as do the bias and the follower. Magic extracts the substrate
as one node, so every tapped net is one net, and a second ground pin cannot hold substrate taps
without an isolated well.

Fix
---

vss_in holds only the met4 plate of the replica's source bank, which has no tap, and the ground end
of Ls outside the macro. The core's ring stays on vss and is tied to the vss trunk at its lower right
corner. The bank's resistors keep their body on vss. LVS of lna_core and lna_macro then match the
schematic with vss_in as its own pin.
