* LNA noise budget

.include ../../ip/lna_macro.spice
.include ../../ip/lna.spice
.include ../lna_bench.inc

Vpd pd vss 0

* Noiseless source and mixer load, as in the noise bench
Vsource source rfgnd dc 0 ac 1
Rsource source rfin 50 noisy=0
Rmixer rfout mixgnd 50 noisy=0
Cmixer rfout mixgnd 0.3p

.include ../trim_search.inc

.control

* Log the conditions
op
let meas_vdd = v(vdd)
let meas_temp = v(meas_temp)
print meas_vdd meas_temp

* Run the noise bench's own analysis first, so that its spectrum is noise1
noise v(rfout, mixgnd) Vsource lin 17 2.40e9 2.48e9

.endc

.include ../noise_figure.inc

.control

* Write F against frequency for the script's check of the worst window
wrdata noise_figure.txt nf_factor

* Find where F is worst over the band
let budget_worst = vecmax(nf_factor)
let budget_hit = nf_factor ge budget_worst
let budget_worst_hz = mean(real(frequency) * budget_hit) / mean(budget_hit)
let budget_centre_hz = 2.44e9
echo "budget_centre_hz = $&budget_centre_hz"
echo "budget_worst_hz = $&budget_worst_hz"

* Place a 1 MHz window on each
* The density moves by far less than 0.1% across 1 MHz, so a total squared over the width of its
* window is the density at the centre. The edges go into variables, because these vectors stay
* behind in this plot.
let budget_low = budget_centre_hz - 0.5e6
let budget_high = budget_centre_hz + 0.5e6
let budget_worst_low = budget_worst_hz - 0.5e6
let budget_worst_high = budget_worst_hz + 0.5e6
set budget_low = "$&budget_low"
set budget_high = "$&budget_high"
set budget_worst_low = "$&budget_worst_low"
set budget_worst_high = "$&budget_worst_high"
set numdgt = 10

* Take the totals of every element at the band centre, then the window's own spectrum
noise v(rfout, mixgnd) Vsource lin 2 $budget_low $budget_high 1
print all > budget_centre.txt
setplot previous
wrdata budget_centre_window.txt inoise_spectrum

* Take both again where F is worst
noise v(rfout, mixgnd) Vsource lin 2 $budget_worst_low $budget_worst_high 1
print all > budget_worst.txt
setplot previous
wrdata budget_worst_window.txt inoise_spectrum

.endc

.end
