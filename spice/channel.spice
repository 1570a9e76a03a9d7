* NESTIC analog channel
.include comparator.spice
.include ../build/xschem/reset_switch.spice
.include ../build/xschem/pd_cap.spice
.include ../build/xschem/ref_select.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/well_filter.spice
.include ../build/xschem/hold_bias.spice
.include ../build/xschem/well_cap.spice

.subckt channel vdd vss pd rst sel vref1 vref2 ibias comp
xreset vdd pd rst vss reset_switch
xcap pd vss pd_cap
xselect vdd vss vref1 vref2 sel vsel ref_select
xcomparator vdd vss pd vsel comp vbp nw comparator
xbias vdd vss ibias vbp bias
xwell vdd vss rst vh nw well_filter
xwellcap nw vss well_cap
xhold vdd vss ibias vh hold_bias
.ends channel
