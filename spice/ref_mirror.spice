* ----------------------------------------------------------------------------
* ref_mirror.spice : cascoded reference diode, 1:2:4 range groups
* ----------------------------------------------------------------------------
* 32 stacks are always on, so a unit carries iref/32 (0.78125 uA, 400 mV).
* mid_n low adds 32 stacks (iref/64, 200 mV), and low_n low 64 more
* (iref/128, 100 mV). The ratios are counts of units identical to the
* array's. Each group's cascode and switch is one multi-finger device.

.subckt ref_mirror vdda vss vbp vbc mid_n low_n sw_mid sw_low

* always-on group, 32 units
xon1 vdda vbp ca_on ref_units8
xon2 vdda vbp ca_on ref_units8
xon3 vdda vbp ca_on ref_units8
xon4 vdda vbp ca_on ref_units8
xcas_on cd_on  vbc ca_on vdda sg13_lv_pmos w=83.2u l=1u ng=4     $ array cascode, 2.6 um a unit
xsw_on  vbp    vss cd_on vdda sg13_lv_pmos w=32u   l=0.13u ng=4  $ held on, copies the array's switch drop

* middle group, 32 units
xmid1 vdda vbp ca_mid ref_units8
xmid2 vdda vbp ca_mid ref_units8
xmid3 vdda vbp ca_mid ref_units8
xmid4 vdda vbp ca_mid ref_units8
xcas_mid cd_mid vbc ca_mid vdda sg13_lv_pmos w=83.2u l=1u ng=4
xsw_mid  vbp sw_mid cd_mid vdda sg13_lv_pmos w=32u l=1u ng=4

* low group, 64 units
xlow1 vdda vbp ca_low ref_units8
xlow2 vdda vbp ca_low ref_units8
xlow3 vdda vbp ca_low ref_units8
xlow4 vdda vbp ca_low ref_units8
xlow5 vdda vbp ca_low ref_units8
xlow6 vdda vbp ca_low ref_units8
xlow7 vdda vbp ca_low ref_units8
xlow8 vdda vbp ca_low ref_units8
xcas_low cd_low vbc ca_low vdda sg13_lv_pmos w=166.4u l=1u ng=8
* The range switches sit below the cascodes, so their on-resistance is
* absorbed there and never reaches the units' drains. They are long because
* the off switches pass their leakage into vbp, where the stacks that set the
* unit current supply it. At ff and 85 C, 96 off switches leaked 208 nA
* (0.8 % of iref) with l = 0.13 um and 17 nA (0.07 %) with l = 1 um.
xsw_low  vbp sw_low cd_low vdda sg13_lv_pmos w=64u l=1u ng=8

* range buffers on vdda
* mid_n and low_n come from vddd latches. Two vdda inverters give each
* group's switch gates a full vdda high, because vddd may sit 0.24 V below
* vdda.
xbm1n mid_b  mid_n vss  vss  sg13_lv_nmos w=0.5u l=0.13u   $ strong pull-down for a low vddd high
xbm1p mid_b  mid_n vdda vdda sg13_lv_pmos w=0.3u l=0.5u    $ weak, so a vddd high still wins
xbm2n sw_mid mid_b vss  vss  sg13_lv_nmos w=0.5u l=0.13u
xbm2p sw_mid mid_b vdda vdda sg13_lv_pmos w=1u   l=0.13u   $ drives the middle switch, 32 um of gate
xbl1n low_b  low_n vss  vss  sg13_lv_nmos w=0.5u l=0.13u
xbl1p low_b  low_n vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xbl2n sw_low low_b vss  vss  sg13_lv_nmos w=0.5u l=0.13u
xbl2p sw_low low_b vdda vdda sg13_lv_pmos w=1u   l=0.13u   $ drives the low switch, 64 um of gate

.ends ref_mirror

* eight units, each its own instance for its own mismatch draw
.subckt ref_units8 vdda vbp drain
xu1 drain vbp vdda vdda sg13_lv_pmos w=2.2u l=4.2u    $ 9.24 um2 for matching, Vov near 0.2 V at 0.78 uA
xu2 drain vbp vdda vdda sg13_lv_pmos w=2.2u l=4.2u
xu3 drain vbp vdda vdda sg13_lv_pmos w=2.2u l=4.2u
xu4 drain vbp vdda vdda sg13_lv_pmos w=2.2u l=4.2u
xu5 drain vbp vdda vdda sg13_lv_pmos w=2.2u l=4.2u
xu6 drain vbp vdda vdda sg13_lv_pmos w=2.2u l=4.2u
xu7 drain vbp vdda vdda sg13_lv_pmos w=2.2u l=4.2u
xu8 drain vbp vdda vdda sg13_lv_pmos w=2.2u l=4.2u
.ends ref_units8
