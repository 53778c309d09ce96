* Noise figure from .noise

.control

* Refuse a squared spectrum
if $?sqrnoise
  echo "Error: noise figure needs inoise_spectrum in V/sqrt(Hz), but sqrnoise is set"
  quit 1
end

* Find the spectrum of the deck's noise analysis
* A missing plot or vector is only a message on stderr in ngspice 45, which then goes on
* and exits 0, so check both here and stop the deck.
setplot noise1
strcmp nf_plot $curplot noise1
if $nf_plot ne 0
  echo "Error: noise figure found no noise1 plot, so the deck ran no noise analysis"
  quit 1
end

* Copy the input-referred density, -1 when it is missing
let nf_density = -1
let nf_density = inoise_spectrum

* Refuse a reading outside 0 to 1 uV/sqrt(Hz) (61 dB), as from an output that the source does not reach
let nf_valid = (nf_density gt 0) * (nf_density lt 1u)
if vecmin(nf_valid) lt 0.5
  echo "Error: noise figure has no valid inoise_spectrum"
  quit 1
end

* Take F against a 50 ohm source at 290 K, worst over the deck's band
let nf_factor = 1 + nf_density^2 / (4 * 1.380649e-23 * 290 * 50)
let nf_db = 10 * log10(vecmax(nf_factor))
print nf_db

.endc
