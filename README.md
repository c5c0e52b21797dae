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

All figures below come from the schematic netlists (no layout is drawn yet), simulated
by `signoff sim signoff/monotone_sieve.toml BENCH --corner typical` on 2026-12-24, one
run per bench. The verdict of record is the last line of `make test` in CI.

| Figure | Bench | Typical | Limit |
|---|---|---|---|
| f0 at code 4 | ac | 426.0 Hz | 300 to 600 Hz |
| Q | ac | 2.04 | 1.6 to 2.4 |
| f0 from a multitone transient of the whole macro | job | 438.0 Hz | 300 to 600 Hz |
| Noise at vo, 10 Hz to 2 kHz (.noise estimate) | noise | 335 uV rms | 400 uV |
| THD, 198 mVpp at vo at f0 | thd | 0.84% | 2% |
| Supply power, code 4, test mode off | power | 388 nW | 800 nW |
| vo error 10 ms after power-up | startup | 0.31 mV | 10 mV |
| Test-mode f0 against normal f0 | testmode | 0.22% | 3% |
| Buffer phase margin into 20 pF | buffer | 62.8 deg | 55 deg |
| Worst Iset error over the eight codes | codes | 0.58% | 5% (own row) |
| f0 sigma/mean, 30 mismatch samples | mismatch | 0.042 | 0.0333 |

The corners are not closed, and the f0 spread under mismatch misses its limit. At
fast_hot Q falls to 1.45 and THD rises to 3.6%, and at the two cold corners the
operating point is not found. signoff/pending lists every
row that is not met, with its reason, and every part that is not built yet: the drawn
OTA and its extracted noise, the real-number model, the control logic and its flow, and
the planted faults.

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

Logic inputs swing from vss to a level between vdd and 1.32 V.

## Set-up

The project needs ngspice, xschem, Tcl 8.6 with tcltest, GNU make, the IHP SG13G2 kit
under `$PDK_ROOT` and the `signoff` command. signoff is the project's sign-off tool: it
runs the benches at the corners of the locked limits and judges each figure. The last
line of its run is the verdict, and only SIGNOFF PASS is signed off.

```
make         # netlists from the xschem sources, then the filter's response at typical
make test    # the fit's tests, then signoff run on each configuration in signoff/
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
| tests/ | the fit's tcltest suite and its synthetic cases |
| char/ | characterisation decks and their runner |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review table, failures, attempts and characterisation |
