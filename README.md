# monotone-sieve

monotone-sieve is a 0.6 V gm-C band-pass hard macro on IHP SG13G2 for the baseband of a
wake-up radio. It takes the envelope detector's output, passes the subcarrier tone at f0
(430 Hz nominal at code 4) with Q = 2 and unity peak gain, and drives the wake-up
comparator. Four multiple-input multiple-output OTAs with bulk-driven Krummenacher-Joehl
input stages and two grounded MIM capacitors form the biquad. A mirror bank sets every
current from one reference, and a test path lets a tester inject a current into the
band-pass node and read the response through a buffer on the analog test bus.

```
              +------------------------- biquad --------------------------+
  vin ------->|  OTA2 ---> bp (C2 40 pF) ---> OTA1 ---> vo <--- OTA4 (1/2g)  |---> vo (comparator)
  vin_lp ---->|  OTA3 -/-> lp (C1 10 pF) <--- OTA1 (x1/4)    lp ---> OTA2    |
              +-----------------------------------------------------------+
  iinj ---> test_switch (8:1) ---> bp              vo ---> test_buffer ---> tbus
  iref, code[2:0] ---> bias_bank ---> Iset to each OTA, vb, buffer and test-path bias
```

## Results

The figures below come from the whole `make test` run of .ci/run on the schematic
netlists, except the extracted row, which comes from the same run's
`signoff run signoff/mimo_ota.toml` with the drawn mimo_ota extracted in all four OTAs.
Each gives the worst of the corners where it has a value. The verdict of record is the
last line of `make test` in CI.

| Figure | Bench | Typical | Worst corner with a value | Limit |
|---|---|---|---|---|
| f0 at code 4 | ac | 439 Hz | 356 Hz, fast_hot_low | 300 to 600 Hz |
| Q | ac | 2.08 | 1.84, fast_hot_low | 1.6 to 2.4 |
| Noise at vo, 10 Hz to 2 kHz, schematic (.noise estimate) | noise | 326 uV | 380 uV, fast_hot | 400 uV |
| Noise at vo, extracted mimo_ota (.noise estimate) | noise | no value | 391 uV, fast_hot | 400 uV |
| THD, 200 mVpp at vo at f0 | thd | 0.79% | 1.48%, fast_hot_low | 2% |
| Supply power, code 4, test mode off | power | 415 nW | typical only | 800 nW |
| f0 from a multitone transient of the whole macro | job | 446 Hz | typical only | 300 to 600 Hz |
| vo error 10 ms after power-up | startup | 0.07 mV | 1.46 mV, fast_hot_low | 10 mV |
| Test-mode f0 against settled normal f0 | testmode | 1.63% | 1.63%, typical | 3% |
| Buffer phase margin into 20 pF | buffer | 62.8 deg | 61.8 deg, fast_hot | 55 deg |
| Worst Iset error over the eight codes | codes | 0.78% | 3.06%, fast_hot_low | 5% (own row) |

The startup, THD, buffer and code rows hold at all five corners. The settled operating
point is not found at slow_cold and slow_cold_high, so f0, Q, noise and the test-mode
comparison have no value there, and 12 of the 30 mismatch samples at typical lose it
too. signoff/pending lists every row that is not met, with its reason and best figure,
and every part that is not built yet (the real-number model, the control logic and its
flow, the model and logic faults and the datasheet). The crossing corners are on the
Crossings page, written by `make crossings`.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 0.55 to 0.65 V, 0 to 70 C |
| vin | in | band-pass input, DC at vref, driven through 1 MOhm |
| vin_lp | in | low-pass input of OTA3, used while lp_en is high |
| vref | in | mid-rail reference, vdd/2 |
| iref | in | 4 nA reference drawn out of the pin |
| code0, code1, code2 | in | f0 code, Iset = 4 nA x (code + 1) |
| lp_en | in | connects OTA3 to lp |
| buf_en | in | powers the test-bus buffer |
| inj_en | in | closes the injection switch onto bp |
| settle | in | ties each OTA bulk to its first input while high |
| iinj | in | test current, 32 nA DC plus signal |
| vo | out | filter output, 100 fF comparator load |
| tbus | out | buffered vo, 20 pF bus, high impedance while buf_en is low |

Logic inputs swing from vss to vlogic, the high level of the 1.2 V domain (1.08 to
1.32 V), because every switch must be driven beyond the rail.

## Set-up

The project needs ngspice, xschem, Magic, netgen, KLayout with its Python module (in
`$PYTHON_EXE`), Tcl 8.6 with tcltest, GNU make, the IHP SG13G2 kit under `$PDK_ROOT`
and the `signoff` command. signoff is the project's sign-off tool: it
runs the benches at the corners of the locked limits and judges each figure. The last
line of its run is the verdict, and only SIGNOFF PASS is signed off.

```
make         # netlists from the xschem sources, then the filter's response at typical
make test    # the fit's and rule scripts' tests, the rule counts on the drawn OTA,
             # then signoff run on each configuration in signoff/
```

`make test` is what CI runs (`.ci/run`). `make char` runs the characterisation decks in
char/ at the five corners and rewrites the Characterisation page in doc/.

## Layout of the repository

| Folder | Holds |
|---|---|
| xschem/ | leaf cells, each written by its generator in xschem/gen/ |
| spice/ | the biquad and the top macro |
| benches/ | one ngspice deck per bench, and the shared fixture |
| tcl/ | the band-pass fit, the loop-margin reader and the post step of the benches |
| tests/ | the tcltest suites of the fit and the rule scripts, their synthetic cases, and the planted faults as patches (tests/faults/) |
| char/ | characterisation decks and their runner |
| layout/ | the Magic script that draws mimo_ota, and the plot of its layout |
| rules/ | our own counts of the LU.b and wide-metal spacing rules, and their comparison with the kit deck |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | design review table, failures, attempts and characterisation |
