* NESTIC analog channel

.subckt channel vdd vss pd rst sel vref1 vref2 ibias comp
xreset vdd pd rst vss reset_switch
xcap pd vss pd_cap
xselect vdd vss vref1 vref2 sel vsel ref_select
xcomparator vdd vss pd vsel comp vbp comparator
xbias vdd vss ibias vbp bias

* WIRE LOADS
cwire_pd pd vss 2f
cwire_vsel vsel vss 2f
cwire_vbp vbp vss 3f
cwire_rst rst vss 1f
cwire_sel sel vss 1f
cwire_comp comp vss 1f
.ends channel
