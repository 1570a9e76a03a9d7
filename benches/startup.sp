* Power-up of the bias and comparator, preamp tail current settling
* Design tail current: 1 uA through the 1/3 bias leg and the 19:2 tail finger ratio gives
* 3.17 uA, and the tail's lower Vsd leaves 3.07 to 3.33 uA over the corners.
.param ramp=10u start=0
.option method=gear

* SUPPLY AND BIAS
vdd vdd 0 pwl(0 {start} {ramp} {vdd})
ibench vdd ibias 1u
rbench vdd ibias 100meg
cbench vdd ibias 0.5p
xbias vdd 0 ibias vbp bias

* REFERENCE LINE
vref vref_src 0 0.6
rline vref_src inn 5k
cline inn 0 1p

* PHOTODIODE NODE, HELD HIGH AS UNDER RESET
epd pd_src 0 vdd 0 0.5
rpd pd_src inp 10k
cpd inp 0 30f
xcap inp 0 pd_cap

* DEVICE UNDER TEST AND ITS LOAD
* The preamp is fed through a 0 V source, so its supply current is the tail
* current. The leaves are placed as in the comparator subcircuit.
vprobe vdd vdd_preamp 0
xpreamp vdd_preamp 0 inp inn pre vbp preamp
cpre pre 0 2f
xgain vdd 0 pre comp vbp gain_stage
xload comp 0 0 vdd vdd comp_buf sky130_fd_sc_hd__buf_1

* Zero-current guess for the second run
.nodeset v(xbias.vcas)=0 v(vbp)={vdd} v(xbias.pc)={vdd} v(xbias.a)=0 v(xbias.b)=0

.control
set num_threads=1
save i(vprobe) v(vdd)
set tail = 3.2u
set band = 0.32u

* Ramp from 0 V
tran 10n 30u
let error = abs(abs(i(vprobe)) - $tail)
meas tran last_out when error=$band cross=last
let final = error[length(error)-1]
let tail_final = abs(i(vprobe))
let tail_end = tail_final[length(tail_final)-1]*1e6
echo tail_end_ua = $&tail_end
if final < $band
  let settle = last_out*1e6
  echo settle_us = $&settle
end

* Supply on at t = 0 from the zero-current guess, no uic
let supply = v(vdd)
let supply_end = supply[length(supply)-1]
set supply_text = "$&supply_end"
alterparam start = $supply_text
reset
tran 10n 30u
let supply_start = v(vdd)[0]
echo nodeset_supply_start_v = $&supply_start
let error_nodeset = abs(abs(i(vprobe)) - $tail)
let tail_start = abs(i(vprobe)[0])*1e6
echo nodeset_tail_start_ua = $&tail_start
let worst = vecmax(error_nodeset)
let final = error_nodeset[length(error_nodeset)-1]
if worst < $band
  echo settle_nodeset_us = 0
else
  meas tran last_out_nodeset when error_nodeset=$band cross=last
  if final < $band
    let settle = last_out_nodeset*1e6
    echo settle_nodeset_us = $&settle
  end
end
.endc
.end
