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
| Pseudo-resistors | MR1 to MR4, each _A and _B, hv pMOS 0.3/1.5 um, gate on own source | 8 |
| Slot junctions | MJP1, MJP2, MJN1, MJN2, lv pMOS 35/0.13 um in 6 fingers, source, drain and gate on the slot, body on the bulk | 4 |
| Slot diodes | DP1, DP2, DN1, DN2, each _A and _B, dpantenna 3.19 x 3.19 um | 8 |
| Settle switches | MSETTLEP, MSETTLEN | 2 |
| Bulk floor bias | MFSRC, MFDIODE, MFSINK, MFREPL, MFREPH | 5 |
| Bulk floor | MFP1, MFP2, MFN1, MFN2, hv pMOS 0.3/1 um | 4 |

## Bulk network

Each bulk has four DC paths to each of its slots. At 70 C the input device and its KJ
partner leak through their junctions to the drain and tail nodes, about 15 pS a device
at every process corner. A slot junction of the same kind (p+ on the slot in the bulk's
well) sits across each divider capacitor, so the slot's DC ratio follows those
junctions over process and temperature instead of forming a doublet with them. The hv
pseudo-resistor pairs have their gates on their own sources, so their current is an
odd function of the voltage across them and the signal does not move the bulk's DC
level. A dpantenna pair (anti-parallel p+ to n-well diodes) sits across each capacitor
too. Without it Newton iteration lost the DC point at some codes at 0 C (Q at every
code attempts record). A floor device
across each divider capacitor has its gate on a line one lv and one hv replica VSG
below vdd, fed with 2 Iset/9 (4.4 nA at code 4). The hv thresholds cancel, so the
floor goes as exp((VSG lv - vdd/2) / (n UT)), strongest cold. A bulk sees 48 pS at
typical, 21 to 48 pS at 0 C and 540 to 558 pS at 70 C (ota_bulk, code 4). The settle
switch ties each bulk to its slot-1 input while settle is high.

The bulk wells, with the slot junctions and the bulk-side diodes in them, are 90 fF
a bulk to the substrate, which the biquad carries on each bulk port.

The figures per corner are on the Characterisation page (ota_bulk), and the bulk-network
attempts record gives the budgets and the runs that led to this network.
