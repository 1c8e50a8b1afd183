* the high-side variant's sense inputs at V_CM = AVDD - 0.3 V
* (crossings/hs_vcm_avdd_0v3.toml); after benches/high_side.spice, whose vcm it
* replaces (a later .param wins)
.param vcm = {vdd - 0.3}
