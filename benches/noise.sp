* Comparator input-referred noise at the trip point
.include $ROOT/spice/comparator.spice
.param vref=0.6
.option method=gear

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibench vdd ibias 1u
rbench vdd ibias 100meg
cbench vdd ibias 0.5p
xbias vdd 0 ibias vbp bias

* REFERENCE LINE
* The E sources carry the differential cross-check only, and are zero at DC.
* The reference half enters after the line, so the cross-check's gain is the
* comparator's own. It still reads about 6% above the figure, because above
* 30 MHz its gain falls faster than the gain from pd.
vref vref_src 0 {vref}
rline vref_src vref_line 5k
cline vref_line 0 1p
eline inn vref_line diff 0 -0.5

* PHOTODIODE NODE
vin pd_src 0 dc {vref} ac 1
epd inp pd_src diff 0 0.5
cpd inp 0 30f
xcap inp 0 pd_cap
vdiff diff 0 dc 0 ac 0

* DEVICE UNDER TEST AND ITS LOAD
xdut vdd 0 inp inn comp vbp comparator
xload comp 0 0 vdd vdd comp_buf sky130_fd_sc_hd__buf_1

.control
set num_threads=1

* Trip point: coarse sweep, then fine around the first crossing of vdd/2 at the common-source output
op
let half = v(vdd)/2
let lo = v(vref_src) - 0.04
let hi = v(vref_src) + 0.04
set half_text = "$&half"
set vref_text = "$&v(vref_src)"
set lo_text = "$&lo"
set hi_text = "$&hi"
dc vin $lo_text $hi_text 2e-4
meas dc trip_coarse when v(xdut.x2.x)=$half_text cross=1
let lo = trip_coarse - 1e-3
let hi = trip_coarse + 1e-3
set lo_text = "$&lo"
set hi_text = "$&hi"
dc vin $lo_text $hi_text 5e-6
meas dc trip when v(xdut.x2.x)=$half_text cross=1
let offset = (trip - $vref_text)*1e3
echo trip_offset_mv = $&offset
alter vin dc = trip
op

* Source on the photodiode node
noise v(xdut.x2.x) vin dec 50 10k 100meg
let total = inoise_total*1e3
set total_text = "$&total"
setplot previous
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
noise v(xdut.x2.x) vdiff dec 50 10k 100meg
let total = inoise_total*1e3
echo differential_input_mv_rms = $&total
.endc
.end
