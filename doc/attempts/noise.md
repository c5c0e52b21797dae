# Noise at the worst corner

The specification's limit is 400 uV from 10 Hz to 2 kHz. The target on the schematic
is 360 uV at the worst corner, so that the extracted OTA keeps its margin. Figures come
from `signoff sim signoff/monotone_sieve.toml noise --corner CORNER`.

| # | Change | typical | fast_hot | Kept |
|---|---|---|---|---|
| 0 | first cut | 336 uV | 388 uV | |
| 1 | bulk network of attempt 9 in the Q record | 338 uV | 390 uV | yes |
| 2 | quarter pMOS mirror (MPMIRP, MPOUTN) at W 4u L 20u, four times the unit area | | 382 uV | yes |

Still 22 uV above the target at fast_hot. OTA4's input devices and OTA1's quarter nMOS
copy lead the breakdown there. Enlarging the nMOS units moves the diode pole toward f0,
so it was not tried in this round.
