Gain-trim target at the edge of the window
==========================================

Symptom
-------

With the target at 15.5 dB, the bench load_trim on the whole extracted macro (`signoff sim
signoff/lna.toml load_trim --corner ss_cold --at temp=27 --at vdd=1.8` on the layout committed as
d1edab5, before the target moved) gave a reach of only
0.311 dB at ss_cold with iref at 1.2 (S21 15.19 dB at code 31), against the row's 0.3 dB, while
ff_cold kept 0.60 dB at code 0.

Cause
-----

The target was set from hand decks with ideal-wired units. The drawn units, their switches and the
d2 bar raise S21 by about 0.1 dB at both ends of the code, so the window moved up.

Fix
---

The target is 15.65 dB, the middle of the window that the extracted macro gives (15.49 to
15.80 dB over tt, ss_cold and ff_cold at iref 0.8 and 1.2, the same runs). The release run on
commit 717db83 gives a reach of 0.45 dB or more.
