* ----------------------------------------------------------------------------
* ref_mirror.spice : cascoded reference diode, 1:4 range switch
* ----------------------------------------------------------------------------
* range_q = 1 leaves 32 stacks on, so a unit carries iref/32 (0.78125 uA).
* range_q = 0 adds 96 stacks, so a unit carries iref/128 (0.1953 uA).
* The ratio is a count of units that are identical to the array's.

.subckt ref_mirror vdda vss vbp vbc range_q range_sw

* always-on stacks, 32 units
xon1 vdda vbp ca_on ref_units8
xon2 vdda vbp ca_on ref_units8
xon3 vdda vbp ca_on ref_units8
xon4 vdda vbp ca_on ref_units8
xcas_on cd_on vbc ca_on vdda sg13_lv_pmos w=2.6u l=1u m=32    $ array cascode, one per unit
xsw_on  vbp vss cd_on vdda sg13_lv_pmos w=1u l=0.13u m=32     $ held on, copies the array's switch drop

* range stacks, 96 units
xrg1  vdda vbp ca_rg ref_units8
xrg2  vdda vbp ca_rg ref_units8
xrg3  vdda vbp ca_rg ref_units8
xrg4  vdda vbp ca_rg ref_units8
xrg5  vdda vbp ca_rg ref_units8
xrg6  vdda vbp ca_rg ref_units8
xrg7  vdda vbp ca_rg ref_units8
xrg8  vdda vbp ca_rg ref_units8
xrg9  vdda vbp ca_rg ref_units8
xrg10 vdda vbp ca_rg ref_units8
xrg11 vdda vbp ca_rg ref_units8
xrg12 vdda vbp ca_rg ref_units8
xcas_rg cd_rg vbc ca_rg vdda sg13_lv_pmos w=2.6u l=1u m=96
* The range switch sits below the cascode, so its on-resistance is absorbed
* there and never reaches the units' drains. It is long because the 96 off
* switches pass their leakage into vbp, where the 32 stacks that set the unit
* current supply it. At ff and 85 C that was 208 nA (0.8 % of iref) with
* l = 0.13 um and is 17 nA (0.07 %) with l = 1 um.
xsw_rg  vbp range_sw cd_rg vdda sg13_lv_pmos w=1u l=1u m=96

* range buffer on vdda
* range_q comes from vddd logic. Two vdda inverters give the switch gates a
* full vdda high, because vddd may sit 0.24 V below vdda.
xbuf1n range_n range_q  vss  vss  sg13_lv_nmos w=0.5u l=0.13u   $ strong pull-down for a low vddd high
xbuf1p range_n range_q  vdda vdda sg13_lv_pmos w=0.3u l=0.5u    $ weak, so a vddd high still wins
xbuf2n range_sw range_n vss  vss  sg13_lv_nmos w=0.5u l=0.13u
xbuf2p range_sw range_n vdda vdda sg13_lv_pmos w=1u l=0.13u    $ drives the 96 switch gates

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
