# mimo_ota

mimo_ota is the multiple-input multiple-output OTA of the biquad. Its input stage is a
bulk-driven Krummenacher-Joehl pair of lv pMOS (m = 0.5), each input device sharing its
n-well with its KJ partner. A cap_cmim divider drives each well (the bulk) from two input
slots, and the tail, load and output mirrors are self-cascode. outp carries the slot sum
and outn minus a quarter of it. Its device list and ports are frozen for the layout; the
schematic (xschem/mimo_ota.sch) is the reference, and the drawn cell must match it in LVS.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 0.55 to 0.65 V |
| inp1, inp2 | in | + slots, one divider capacitor each |
| inn1, inn2 | in | - slots |
| outp | out | slot sum, x1 |
| outn | out | minus a quarter of the slot sum |
| iset | in/out | Iset drawn out of the pin by the bias bank, 4 nA x (code + 1) |
| vb | in | gate bias of the input pair, from the bank's replica |
| settle | in | ties each bulk to its slot-1 input while at vlogic |
| bulkp, bulkn | in/out | the two bulks, for the n-well capacitance at the biquad level |

## Devices

| Group | Devices | Count |
|---|---|---|
| Iset diode and tails | MSET_A/B, MTAILp_A/B, MTAILn_A/B | 6 |
| KJ input stage | MINP, MKJP, MINN, MKJN | 4 |
| nMOS loads and copies | MDIODEp/n, MFULLp/n, MQUARTp/n, each _A and _B | 12 |
| pMOS output mirrors | MPMIRN, MPOUTP, MPMIRP, MPOUTN, each _A and _B | 8 |
| Divider | C1 to C4, cap_cmim 16 x 16 um | 4 |
| Pseudo-resistors | MR1 to MR4, each _A and _B, hv pMOS 0.3/0.7 um, gate on own source | 8 |
| Settle switches | MSETTLEP, MSETTLEN | 2 |
| Bulk floor bias | MFSRC, MFDIODE, MFSINK, MFREPL, MFREPH | 5 |
| Bulk floor | MFP1, MFP2, MFN1, MFN2, hv pMOS 0.3/1 um | 4 |

## Bulk network

Each bulk has three DC paths to its slots. The hv pseudo-resistor pairs have their
gates on their own sources, so their current is an odd function of the voltage across
them and the signal does not move the bulk's DC level. They are femtosiemens at 0 C and
about 300 pS at 70 C. A floor device across each divider capacitor has its gate on a
line one lv and one hv replica VSG below vdd, fed with 2.2 nA from iset. The hv
thresholds cancel, so the floor goes as exp((VSG lv - vdd/2) / (n UT)): 19 to 31 pS a
bulk at 0 C, 27 pS at typical and a few pS at 70 C. The settle switch ties each bulk to
its slot-1 input while settle is high.

The figures per corner are on the Characterisation page (ota_bulk), and the bulk-network
attempts record gives the budgets and the runs that led to this network.
