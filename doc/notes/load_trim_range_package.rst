Load trim too wide for the package at code 31
=============================================

Symptom
-------

The first sizing (Rd0 5.73 by 4.2 um, units 0.35 by 8 um, target 15.1 dB) met the load-trim rows
in hand decks on the extracted macro of commit 2314611 with ideal-wired units added to it (S21 15.66 dB at code 0 at ff and
14.59 dB at code 31 at ss, 27 C). With the package bench stepping codes 0 and 31 as well, S21 at
code 31 in the package read 10.87 dB at ff_cold on the schematic (`signoff sim` of the bench
package on a copy of signoff/lna.toml without the layout key), under the specification's 11 dB.

Cause
-----

The range that the load trim needs is the spread of S21 over the passive corners plus 0.6 dB of
margin. Code 31 of a fast part therefore sits about the target less the spread less 0.3 dB, near
12.1 dB at 27 C, and the package and the cold supply of ff_cold take another 1.2 dB from it.
Code 31 at ff is no trimmed state, but the package rows are held at both ends of the code.

Fix
---

Rd0 5.73 by 4.6 um and units 0.35 by 9 um, with the target moved up to the middle of the new
window. The range shrinks from about 3.6 to 3.4 dB and code 31 at ff rises by 0.5 dB. Candidates
run in the same hand decks (S21 at code 0 at ff and at code 31 at ss, 27 C): 4.6 and 10 um gave a
window of only 0.13 dB, 5.0 and 10 um 0.23 dB, 5.0 and 11 um 0.04 dB. The chosen sizes give
11.07 dB in the package at ff_cold on the extracted macro (`signoff sim signoff/lna.toml package
--corner ff_cold` on the tree committed as d1edab5).
