# THD at 70 C, attempt 2: floor bias halved

The row thd_hot (THD for 200 mVpp at vo at f0, slow and typical transistors at 70 C)
with slow transistors at 0.55 V, 70 C and wcs passives, code 4. The runs, the network
it starts from and the cause are in the THD at 70 C attempts record.

MFSRC back at 1/10 um puts a quarter of the floor in place. thd_pct 2.23 (2.39 with
MFSRC 1.5/10 um); with the slot junctions also at 24 um, 2.11, and at 28 um, 2.15.
Not met. MFSRC at 1/10 um alone also loses the DC point at slow_cold_high and at
typical.
