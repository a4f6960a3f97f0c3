# Low range attempts

The low range is selected by low_gain. Its rows ask for a step of 10 to 14 dB in S21 at 500 MHz, S11 of at most -9 dB, K above 1 and abs(Delta) below 1, at every corner. Each attempt was run with scratch S-parameter decks of both ranges on the schematic of the retargeted core (the same analysis as benches/range.sp), through the corner headers of `signoff sim`.

| Attempt | Change | tt step | ss step | ff step |
|---|---|---|---|---|
| 1 | shunts of 12 load units from in to vret0 and from n1 to vret1, transmission gates of 40 and 80 um | 2.2 dB | not run | not run |
| 2 | gates of 160 and 320 um, 16 and 24 units | 4.4 to 7.6 dB | not run | not run |
| 3 | a third shunt of 8 units from n2 to vret2, gates up to 320 and 640 um | 11.5 dB | 0.4 dB | 13.4 dB |
| 4 | shunts returned through NMOS capacitors to an NMOS switch at vss | about 4 dB, high range lost 9 dB | 3.6 dB | 4.2 dB |
| 5 | attempt 3 with smaller gates (240, 120 and 40 um NMOS) to keep S11 and the noise figure of the high range | 7.6 dB | 0.2 dB | 10.6 dB |
| 6 | PMOS switches alone, each with its body at its return, so that no body effect raises the threshold | 5.5 to 6.7 dB | 0.8 to 1.2 dB | 7.9 to 9.1 dB |
| 7 | on the core with the feedback capacitor: 24, 20 and 12 units with gates of 480, 400 and 120 um NMOS and twice that PMOS | 10.5 dB | 0.5 dB | 13.1 dB |

Attempt 7 is the present design; its step at tt and ff comes from the sign-off configuration's range bench. Every return sits at mid-rail, near 0.9 V at tt and 1.0 V at ss, so at ss with 1.62 V and -40 C neither half of a transmission gate has much more than a threshold of gate drive, and the low range does not switch in. A single-device run at ss and -40 C gave the PMOS at L = 0.15 um a threshold of 0.99 V with its body at its source, and the NMOS 0.78 V with its body at its source and 0.92 V with its body at vss, against 0.9 to 1.0 V of gate drive (attempt 6). Before the feedback capacitor, larger gates put enough capacitance on n1 and n2 to raise S11 above -9 dB at ss and the noise figure above 5 dB at ff (attempt 3); the feedback capacitor gave S11 the margin that attempt 7 spends. In attempt 4 the capacitors' junction and channel capacitance to the substrate kept the shunts partly in circuit when the switches were off. A shunt switched by a device whose source sits at a rail, with a MIM capacitor (whose plates have little capacitance to the substrate) as the DC block, is the next attempt.
