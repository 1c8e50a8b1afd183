# erdel-sense: trim procedure

The production sequence that nulls the amplifier's offset, as a tester runs it. The
engine (rtl/trim_engine.sv) does the search; the tester supplies the conditions,
reads the word and blows the fuses. The whole-circuit benches run this sequence
(benches/trim_sequence.spice, used by the top and trim benches).

## Conditions

| item | setting |
|---|---|
| AVDD | 3.0 to 3.6 V, valid |
| VDDL | 1.08 to 1.32 V, valid; RST_N held low while VDDL rises (see the datasheet, power-up) |
| IBIAS | 10 uA into the pin |
| VREF | 0.4 V, low impedance (the benches use 50 Ohm) |
| SNSP, SNSN | shorted together and held at 0 V (the benches: SNSP through 50 Ohm, SNSN through 1 Ohm); on the high-side variant (erdel_sense_hs) at V_CM = AVDD, through the same sources as in the application: its network draws 12.7 uA a pin at 3.3 V, and a difference of the two sources' resistance is trimmed in (12.7 uV an Ohm) |
| OUT | its application load or the tester's 5 pF; nothing else may pull it |
| FUSE[4:0] | 00000 (a blank part: code 16) |
| temperature | 27 C: the trim is specified there; the code holds at -40 and 125 C within the rows offset_trimmed_cold and offset_trimmed_hot |
| TCLK | 10 MHz (at most 10 MHz: each bit waits 4 TCLK cycles for OUT to settle after a code change) |

## Sequence

| step | time (TCLK = 100 ns) | tester action | macro |
|---|---|---|---|
| 1 | 0 | RST_N low, TRIM_EN low, TCLK running or stopped | code = FUSE xor 10000 = 16; comparator held in reset |
| 2 | >= 0.2 us after VDDL is valid | RST_N high | engine idle |
| 3 | >= 0.8 us after step 2 | TRIM_EN high | two TCLK edges synchronise it; the search starts on the third edge |
| 4 | 33 TCLK edges after TRIM_EN rises (3.3 us) | wait for DONE | each of bits 4..0: set the bit, 4 cycles to settle, one cycle of comparator clock, decision read one cycle later |
| 5 | DONE high + 50 ns or more | read WORD[4:0] | WORD = code xor 10000, the word to fuse; it changes on the same TCLK edge as DONE, so strobe after DONE, not on its edge |
| 6 | any time | TRIM_EN low | code = FUSE xor 10000 at once, with no clock; WORD keeps its value until RST_N falls |
| 7 | after the test | blow the fuses of the 1 bits of WORD | the part then sits at the code found |

The times of steps 2 and 3 are those of the trim and top benches (RST_N at 0.2 us,
TRIM_EN from 1.0 us, released 0.27 us after DONE), which show the search at every
corner with the supplies valid from the start; power-up itself (either supply
first, RST_N low while VDDL rises) is the power-up bench's, datasheet section 3.

The search keeps a bit while OUT is above VREF - 2.0 mV (a higher code lowers OUT);
the 2.0 mV threshold, half an LSB at OUT, centres the residual offset at about
+-0.4 mV at the sense input. The search takes 33 TCLK edges from TRIM_EN (5 bits x
6 cycles, 2 synchroniser cycles, 1 start cycle), within one edge depending on where
TRIM_EN falls against TCLK.

## The fuse word

| code c | applied offset correction at the sense input | fuse word F = c xor 10000 |
|---|---|---|
| 0 | -12.8 mV (nominal), OUT highest | 10000 |
| 15 | -0.8 mV | 11111 |
| 16 | 0 (a blank part) | 00000 |
| 17 | +0.8 mV | 00001 |
| 31 | +12.0 mV, OUT lowest | 01111 |

The correction is (c - 16) x LSB; the LSB is 0.8 mV nominal at 27 C (0.79 to 0.88 mV
per step over the mismatch set) and follows the input pair's I_D/gm with temperature
(about -14% at -40 C and +20% at 125 C, trim_drift_cold and trim_drift_hot of sample
1): the trim bench in the CI run of record (`make check` on commit 4f4915a, every
leaf extracted, 30 samples at tt). Sign: the offset printed by the benches is (OUT - 0.4 V)/5 with the
inputs shorted; the search picks the code whose correction cancels it.

## Aborting and repeating

TRIM_EN low at any time clears the search at once and applies the fuse code, even with
TCLK stopped; the comparator clock is gated by TRIM_EN. A new search may start from
there (step 3). RST_N low clears the search and WORD. The search does not read FUSE:
the code it finds is absolute, so WORD is the word to fuse whatever the fuses
already hold.

## Checks on the tester

- DONE must rise within 34 TCLK edges of TRIM_EN; a part whose DONE does not rise is
  rejected.
- The offset after fusing can be read at 27 C as (OUT - 0.4 V)/5 with the inputs
  shorted: at most 1.0 mV (row offset_trimmed_27, which includes the comparator's
  mismatch and the decision-noise estimate; 0.51 mV worst over the 30 samples of the
  same run, every leaf extracted; doc/montecarlo.md for 160 further parts, with
  cmp_strongarm, ls_up and ls_dn still schematics).
