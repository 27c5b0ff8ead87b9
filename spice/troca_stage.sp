.subckt troca_stage vdd vss ibias vinp vinn loopp loopn outp outn refp refn vcm tap3 tap5
+ ps psb pse pseb pa pab sel_in cal cal_pol trim5 trim4 trim3 trim2 trim1 trim0 hi lo

xmdac vdd vss vinp vinn loopp loopn selp seln sump sumn outp outn refp refn vcm
+ ps psb pse pseb pa pab sel_in cal cal_pol trim5 trim4 trim3 trim2 trim1 trim0 hi lo troca_mdac

* The P-side caps sit on sump and flip to outp, so sump is the OTA's inverting input.
xota vdd vss ibias sumn sump outp outn vcm ps psb pa pab troca_ota

* COMPARATORS
* hi decides selp - seln > +Vref/4, lo decides selp - seln > -Vref/4, at the fall of pse
xcmphi vdd vss pseb selp seln tap5 tap3 hi hi_b troca_comparator
xcmplo vdd vss pseb selp seln tap3 tap5 lo lo_b troca_comparator

* WIRE ESTIMATES
cwsump sump vss 3f
cwsumn sumn vss 3f
cwselp selp vss 8f
cwseln seln vss 8f
cwoutp outp vss 20f
cwoutn outn vss 20f
cwhi hi vss 5f
cwlo lo vss 5f

.ends troca_stage
