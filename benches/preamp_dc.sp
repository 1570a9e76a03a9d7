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
xdut vdd 0 inp inn pre vbp preamp
cpre pre 0 2f
xgain vdd 0 pre comp vbp gain_stage
xload comp 0 0 vdd vdd comp_buf sky130_fd_sc_hd__buf_1

.control
set num_threads=1
foreach ref 600 200
  let vref = $ref/1000
  set vref_text = "$&vref"
  alter vinn dc = $vref_text
  alter vinp dc = $vref_text
  op
  let vsd_pd = (v(xdut.tail) - v(xdut.dn))*1e3
  let vsd_ref = (v(xdut.tail) - v(pre))*1e3
  let vdsat_pd = abs(@m.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1e3
  let vdsat_ref = abs(@m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1e3
  let margin_pd = vsd_pd - vdsat_pd
  let v_diode = v(xdut.dn)*1e3
  let tail_ua = abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8[id])*1e6
  echo vsd_pd_{$ref}_mv = $&vsd_pd
  echo vdsat_pd_{$ref}_mv = $&vdsat_pd
  echo vsd_ref_{$ref}_mv = $&vsd_ref
  echo vdsat_ref_{$ref}_mv = $&vdsat_ref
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
