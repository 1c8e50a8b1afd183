* routes between the blocks (estimates until the macro is assembled), for both
* variants; instantiated by csa_analog, csa_analog_hs and the decks that join the
* blocks themselves (loop, core, cmp, model)
.subckt csa_routes AP AN OUT VSS
* gain network to the op-amp inputs
XCWP AP VSS cparasitic C=20f
XCWN AN VSS cparasitic C=20f
* OUT to the comparator and the pin
XCWO OUT VSS cparasitic C=50f
.ends csa_routes

* the trim path's routes (estimates until the macro is assembled): OUT and VREF to
* the comparator's inputs, the clock from its shifter
.subckt trim_routes INP INN CK VSS
XCWINP INP VSS cparasitic C=20f
XCWINN INN VSS cparasitic C=20f
XCWCK  CK  VSS cparasitic C=20f
.ends trim_routes
