* PUMOB model Schmitt trips
* Included after the corner's header and the cells. The comparator runs alone, because a transient
* of the whole deck of block runs would carry two extracted cores.

* supplies
vdd vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd_logic}

* comparator powered as in trim mode, input swept up and down
xcmp vdd 0 vdd_logic in vdd out pumob_schmitt
vin in 0 pwl(0 0.6 20u 1.8 40u 0.6)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 40u
wrdata model_schmitt.txt v(in) v(out)
.endc
