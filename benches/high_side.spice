* high_side.spice: the high-side variant (erdel_sense_hs) under the shared decks, a
* configuration's [spice] include: the decks' top subcircuits wrap csa_analog_hs,
* csa_amp_hs and gain_net_hs (benches/levels.spice), and the sense inputs ride at
* V_CM = AVDD, the least headroom (specification)
.param hs = 1
.param vcm = {vdd}
