# THD at 70 C, attempt 4: anti-parallel junction halves

The row thd_hot (THD for 200 mVpp at vo at f0, slow and typical transistors at 70 C)
with slow transistors at 0.55 V, 70 C and wcs passives, code 4. The runs, the network
it starts from and the cause are in the THD at 70 C attempts record.

Each slot junction becomes two halves of 17.5 um, one each way, so every slot's
junction current is odd. thd_pct 1.75. Newton iteration loses the DC point at some
codes at slow_cold_high and at typical, also with the vb stack at 0.3/12 um. Not met.
