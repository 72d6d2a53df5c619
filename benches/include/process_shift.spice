* process corner of the kit's devices, about +1 slow, 0 typical and -1 fast
* a deck cannot read its corner, so the kit's oxide-thickness corner parameter (+152 pm slow,
* -148 pm fast) stands in for it
.param process_shift = {(sw_tox_lv_corner - 4.148e-9)/1.5e-10}
