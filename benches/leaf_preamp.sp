NESTIC preamp, pair headroom and gain at both trip points
.option method=gear

vdd vdd 0 {vdd}
vss vss 0 0

* BIAS
* The bias leg's 1/6 uA into the preamp's own vbp diode, so the 22-unit
* tail runs at its design current. In the channel the bias cell sinks it.
ileg vbp 0 0.167u

* INPUTS
* Both inputs at the reference under test, differential for the gain
vinp inp 0 dc 0.6 ac 0.5
vinn inn 0 dc 0.6 ac 0.5 180

* PREAMP AND ITS LOAD
* The gain stage's common-source gate loads out.
* The pair's well sags as pd falls, through the pair's gate on its 1.9 pF,
* and is 31 to 47 mV below vdd at the second trip in a conversion on the
* extracted channel. It is held 50 mV low here at every corner.
vnw nw 0 {vdd - 0.05}
xdut vdd vss inp inn out vbp nw preamp
xload vdd out vss vss sky130_fd_pr__nfet_01v8_lvt L=0.25 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38

* PAIR REPLICA
* A copy of the pd-side pair device at the same terminal voltages, read
* from the labelled nets tail and dn, gives its Vdsat. The extracted
* preamp's own devices are renumbered, so they can't be probed by name.
btail tail_copy 0 v=v(xdut.tail)
bdn dn_copy 0 v=v(xdut.dn)
xreplica dn_copy inp tail_copy vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

.control
set num_threads=1
foreach ref 600 200
  let vref = $ref/1000
  set vref_text = "$&vref"
  alter vinp dc = $vref_text
  alter vinn dc = $vref_text
  op
  let vsd = (v(xdut.tail) - v(xdut.dn))*1e3
  let vdsat = abs(@m.xreplica.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1e3
  let margin = vsd - vdsat
  echo vsd_pd_{$ref}_mv = $&vsd
  echo vdsat_pd_{$ref}_mv = $&vdsat
  echo margin_pd_{$ref}_mv = $&margin
  let out_level = v(out)*1e3
  echo out_{$ref}_mv = $&out_level
  ac lin 1 10 10
  let gain = mag(v(out))
  echo dc_gain = $&gain
  echo dc_gain_{$ref} = $&gain
end
.endc
.end
