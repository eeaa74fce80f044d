* ----------------------------------------------------------------------------
* load.spice : equal rppd loads on out and dump
* ----------------------------------------------------------------------------

.subckt load out dump vss

* 2.0 kOhm each at typical, heads included
* w = 2 um keeps 200 uA well inside the poly's current rating.
xrout  out  vss vss rppd w=2u l=15.2u
xrdump dump vss vss rppd w=2u l=15.2u

.ends load
