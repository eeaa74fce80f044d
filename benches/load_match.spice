puflin load_match : resistance of the out and dump loads at 200 uA

* ------------------------------------------------------------------------------
* Load and currents
* ------------------------------------------------------------------------------

xdut out dump 0 load

iout  0 out  200u
idump 0 dump 200u

.control
set num_threads=1
op
let r_out_ohm  = v(out) / 200u
let r_dump_ohm = v(dump) / 200u
let match_pct  = 100 * abs(r_out_ohm - r_dump_ohm) / ((r_out_ohm + r_dump_ohm) / 2)
print r_out_ohm r_dump_ohm match_pct
.endc

.end
