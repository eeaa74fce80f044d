* ----------------------------------------------------------------------------
* bias_gen.spice : wide-swing cascode bias and switch off level
* ----------------------------------------------------------------------------
* The copy of the unit current switches with the mirror's groups, four units
* on the 400 mV range, eight on the 200 mV range and sixteen on the 100 mV
* range, so the vbc branch carries 3.1 uA and the vsh branch 25 uA on every
* range, and a range change leaves vbc and vsh where they were.

.subckt bias_gen vdda vss vbp vbc vsh sw_mid sw_low

* copy of the unit current
xcopy  nd  vbp vdda vdda sg13_lv_pmos w=2.2u l=4.2u m=4     $ four units, 3.1 uA on the high range
xcopym ndm vbp vdda vdda sg13_lv_pmos w=2.2u l=4.2u m=4     $ four more with the middle group
xswm   nd sw_mid ndm vdda sg13_lv_pmos w=1u l=1u m=4       $ the mirror's range switch, one per unit
xcopyl ndl vbp vdda vdda sg13_lv_pmos w=2.2u l=4.2u m=8     $ eight more with the low group
xswl   nd sw_low ndl vdda sg13_lv_pmos w=1u l=1u m=8
xnd    nd  nd  vss  vss  sg13_lv_nmos w=1u l=2u
xnbc   vbc nd  vss  vss  sg13_lv_nmos w=1u l=2u
xnsh   vsh nd  vss  vss  sg13_lv_nmos w=1u l=2u m=8      $ 25 uA, so the diode on vsh is stiff

* cascode gate
* Sized so that the unit keeps 0.27 V of Vds under the cascode at every
* corner (headroom bench, out at 0.5 V).
xbc    vbc vbc vdda vdda sg13_lv_pmos w=0.8u l=2u
* switch off level, one Vsg below vdda, so the off switch just stays off
xsh    vsh vsh vdda vdda sg13_lv_pmos w=4u l=0.5u m=8     $ eight times the current and the width, same level

* decoupling
* Every code change draws the rising switch gates' charge from vsh, about
* 33 mV at a full-scale change. The plates set the dip and the diode's gm
* the recovery, which couples through the off switches into out. At 3.1 uA
* the diode left vsh 9 mV low 98 ns after the change.
xcbc   vdda vbc cap_cmim w=20u l=20u
xcsh1  vsh  vss cap_cmim w=40u l=40u
xcsh2  vsh  vss cap_cmim w=40u l=40u
xcsh3  vsh  vss cap_cmim w=40u l=40u
xcsh4  vsh  vss cap_cmim w=40u l=40u

.ends bias_gen
