# Design failures

Each note gives what failed, why, and what we changed. Figures are from the
schematic, run through char/run.tcl at the corner named.

## test_buffer

- **Input range.** A plain nMOS pair with a pMOS diode-mirror load was estimated by
  hand to have about 50 mV of common-mode range at slow_cold, because the pair's
  drain sits only a pMOS drop below vdd. It was not simulated. The first stage is
  a folded cascode instead.
- **Off current.** The first cut drew 6.4 nA at fast_hot with buf_en low. The
  cascode-bias sink (nMOS, L 2 um, gate at vss) leaked 4 nA. A switch now parks
  the cascode gate at vdd and a second switch is stacked under the sink, which
  leaves 2.5 nA (char/buffer_loop.sp).
- **Output leakage at 70 C.** The output nMOS at zero gate voltage would leak over
  100 nA at 70 C. It sits on a foot switch driven to 1.2 V, which leaves about
  1 nA into tbus at fast_hot.

## bias_bank

- **Switch leakage.** An nMOS at VGS = 0 and VDS = 0.3 V leaks 0.42 nA/um at
  L = 0.13 um and 3.9 to 4.0 nA/um at L = 0.5 to 1 um at fast_hot, so a single
  off switch spoils a 4 nA leg. Each switch is two L = 0.13 um nMOS in series
  with the middle pulled to vdd by a pMOS on the raw logic input.
- **Mirror error.** The first nMOS unit gave Iset 6% high at typical (DIBL in the
  upper device) and 30 to 40% high at fast_hot, where the unit diode's gate sits
  near 40 mV and its upper device leaves saturation. Narrow, long units bring
  it to 0.66% at typical. 4.8% remains at fast_hot (char/bank_codes.sp), against
  a level-shifted reference diode that is not built yet.
- **vb replica.** A tail replica of stacked 0.15/8 um devices put the pair source
  9 to 12 UT below vdd and vb below 0 V at slow_cold. The replica tail is now
  four series W = 1 um, L = 2 um devices, the input device's length.

## test_switch

- **Pin pole.** Long, narrow mirror units sat in moderate inversion and put the
  pin pole at 23.4 kHz. Wider units give 28.5 kHz at typical. Wider still
  reached 30.5 kHz but moved the DC balance at bp to -1 to -1.9 nA at fast_hot.
  At 32 nA a weak-inversion diode reaches only about 1 uS, about 31 kHz against
  the 5 pF pin, so the plan's 70 f0 at 600 Hz (42 kHz) is out of reach at this
  pin current.
