* the high-side variant's sense inputs at V_CM = 2.0 V, the low end of its range
* (crossings/hs_vcm_2v0.toml); after benches/high_side.spice, whose vcm it
* replaces (a later .param wins)
.param vcm = 2.0
