* Preamp operating point and swing around both references
.option method=gear

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibench vdd ibias 1u
rbench vdd ibias 100meg
cbench vdd ibias 0.5p
xbias vdd 0 ibias vbp bias

* PREAMP, LOADED BY THE GAIN STAGE
vinn inn 0 0.6
vinp inp 0 0.6
* The ground return carries the tail current, without the vbp diode's.
vprobe vss_preamp 0 0
* The pair's well sags as pd falls, through the pair's gate on its 1.9 pF,
* and is 31 to 47 mV below vdd at the second trip in a conversion on the
* extracted channel. It is held 50 mV low here at every corner.
vnw nw 0 {vdd - 0.05}
xdut vdd vss_preamp inp inn pre vbp nw preamp
cpre pre 0 2f
xgain vdd 0 pre comp vbp gain_stage
xload comp 0 0 vdd vdd comp_buf sky130_fd_sc_hd__buf_1

* PAIR REPLICA
* A copy of the pd-side pair device at the voltages of the labelled nets tail
* and dn gives its Vdsat, since an extracted preamp's devices are renumbered
* and can't be probed by name. With both inputs equal the reference side sits
* at the same point.
btail tail_copy 0 v=v(xdut.tail)
bdn dn_copy 0 v=v(xdut.dn)
xreplica dn_copy inp tail_copy vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

.control
set num_threads=1
foreach ref 600 200
  let vref = $ref/1000
  set vref_text = "$&vref"
  alter vinn dc = $vref_text
  alter vinp dc = $vref_text
  op
  let vsd_pd = (v(xdut.tail) - v(xdut.dn))*1e3
  let vdsat_pd = abs(@m.xreplica.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1e3
  let margin_pd = vsd_pd - vdsat_pd
  let v_diode = v(xdut.dn)*1e3
  let tail_ua = abs(i(vprobe))*1e6
  echo vsd_pd_{$ref}_mv = $&vsd_pd
  echo vdsat_pd_{$ref}_mv = $&vdsat_pd
  echo margin_pd_{$ref}_mv = $&margin_pd
  echo diode_{$ref}_mv = $&v_diode
  echo tail_{$ref}_ua = $&tail_ua
  let lo = vref - 0.02
  let hi = vref + 0.02
  set lo_text = "$&lo"
  set hi_text = "$&hi"
  dc vinp $lo_text $hi_text 1e-3
  let out = v(pre)
  let swing = abs(out[length(out)-1] - out[0])*1e3
  echo swing_{$ref}_mv = $&swing
end
.endc
.end
