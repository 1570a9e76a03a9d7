* Comparator input-referred noise at the trip point, in the analog channel
.param vref=0.6
* The pair's well is held by a few pA between resets, and ngspice's default
* gmin of 1e-12 S a junction would pull it off vdd in the operating point.
.option method=gear gmin=1e-18

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibench vdd ibias 1u
rbench vdd ibias 100meg
cbench vdd ibias 0.5p

* REFERENCE LINES
* The E sources carry the differential cross-check only, and are zero at DC.
* The reference half enters after the line, so the cross-check's gain is the
* comparator's own.
vref1_source vref1_ideal 0 0.6
rref1 vref1_ideal vref1_line 5k
cref1 vref1_line 0 1p
eref1 vref1 vref1_line diff 0 -0.5
vref2_source vref2_ideal 0 0.2
rref2 vref2_ideal vref2_line 5k
cref2 vref2_line 0 1p
eref2 vref2 vref2_line diff 0 -0.5

* CONTROLS
* Reset off, and sel picks the reference under test.
vrst rst 0 0
vsel sel 0 {vref < 0.4 ? vdd : 0}

* PHOTODIODE NODE
vin pd_src 0 dc {vref} ac 1
epd pd pd_src diff 0 0.5
vdiff diff 0 dc 0 ac 0

* CHANNEL AND ITS LOAD
xchannel vdd 0 pd rst sel vref1 vref2 ibias comp channel
xload comp 0 0 vdd vdd comp_buf sky130_fd_sc_hd__buf_1

.control
set num_threads=1

* Trip point: three sweeps, each finer around the first crossing of vdd/2 at comp
op
let half = v(vdd)/2
set half_text = "$&half"
set vref_text = "$&v(pd_src)"
let centre = v(pd_src)
foreach span 0.04 1e-3 2e-5
  * Cleared before each sweep, so a sweep that finds no crossing can't reuse
  * the last one and ends in an ngspice error, which voids the run.
  unlet crossing
  let lo = centre - $span
  let hi = centre + $span
  let stepsize = $span/200
  set lo_text = "$&lo"
  set hi_text = "$&hi"
  set step_text = "$&stepsize"
  dc vin $lo_text $hi_text $step_text
  meas dc crossing when v(comp)=$half_text cross=1
  let centre = crossing
end
let trip = centre
let offset = (trip - $vref_text)*1e3
echo trip = $&trip
echo trip_offset_mv = $&offset
set trip_text = "$&trip"
alter vin dc = $trip_text
op
echo comp_at_trip_v = $&v(comp)

* Source on the photodiode node
noise v(comp) vin dec 50 10k 100meg
let total = inoise_total*1e3
set total_text = "$&total"
setplot previous
* Spectrum for the datasheet, in the run folder. The redirect keeps the
* notice of write out of the log.
write noise_vref_{$vref_text}.raw inoise_spectrum > /dev/null
let density = inoise_spectrum*1e9
let d1 = density[100]
let d10 = density[150]
let d100 = density[200]
echo density_1meg_nv = $&d1
echo density_10meg_nv = $&d10
echo density_100meg_nv = $&d100
echo input_mv_rms = $total_text

* Differential cross-check: half the source on each input, the reference half after its line
alter vin ac = 0
alter vdiff ac = 1
noise v(comp) vdiff dec 50 10k 100meg
let total = inoise_total*1e3
echo differential_input_mv_rms = $&total
.endc
.end
