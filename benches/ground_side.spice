* ground_side.spice: the ground-side macro (erdel_sense) under the shared decks, a
* configuration's [spice] include: the decks' top subcircuits wrap csa_analog,
* csa_amp and gain_net (benches/levels.spice), and the sense inputs sit at ground
.param hs = 0
.param vcm = 0
