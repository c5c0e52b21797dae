# Test-mode rows at slow_cold_high

The testmode bench settles the bulks, records the normal-mode response from the settled
state, and then powers the macro up in test mode from the operating point of the
test-mode transient (settle, buf_en and inj_en high, 32 nA in the pin). At
slow_cold_high that operating point is not found and falls back to a transient one,
which the bench refuses. The other four corners meet test_f0 and testmode_halves
(`signoff sim signoff/monotone_sieve.toml testmode`, build/work/s_tm and s_tm4,
schematic).

| # | Change | slow_cold_high | Other corners | Kept |
|---|---|---|---|---|
| 1 | ideal logic pins, test path enabled from the operating point at full supply | operating point falls back | met at typical, slow_cold, fast_hot and fast_hot_low | yes |
| 2 | pins from msieve_ctrl in d_cosim, test mode requested from t = 0 | operating point falls back | at typical Icarus reports a time reversal when buf_en rises inside the supply ramp and an analog step is rejected | no |
| 3 | as 2 with the request at 1 ms, the tester's 32 nA from 3.5 ms and the tones from 4 ms, operating point of the unpowered circuit | operating point falls back | met at typical (1.15%), fast_hot (0.38%) and fast_hot_low (0.64%); at slow_cold the run stops with a step too small on vref at 1.07 ms, as buf_en rises | no |
| 3b | as 3 with uic, so the run starts from the unpowered state with no operating point (run by hand on a copy of the slow_cold_high run folder, outside the project) | test_f0 2.58%, halves 0.052% (normal 529.9 Hz, test 543.5 Hz) | at slow_cold the same step too small on vref at 1.10 ms | no |

The same stop on vref appears whenever the test path is switched on while the macro is
powered at 0 C (3 and 3b), and a power-up with the test path enabled and uic stops on
vref at 54 us at both cold corners. Neither bench form reaches all five corners, so the
bench keeps form 1 and the rows stay open at slow_cold_high with 2.58% and 0.052% from
3b as their best figures (schematic).
