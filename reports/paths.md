# Four-cell path: OpenSTA on our Liberty vs ngspice

Path delay, input 50 % to output 50 %, of NAND3xp33 (A) -> AOI22xp5 (A1) -> XNOR2xp5 (A) -> INVx2 (A); each stage drives the next plus 2 fF; side inputs hold the first sensitising state of the path pin. OpenSTA times it on our Liberty (case analysis on the side inputs); ngspice simulates the kit's transistor netlists of the same cells (the netlist kind the Liberty was characterised from). Written by `lowvolt path`. Bound 10 %, goal 5 %.

| corner | flavour | netlist | input slew ps | output edge | OpenSTA ps | ngspice ps | error % |
|---|---|---|---|---|---|---|---|
| TT_700mV_25C | R | pex | 40 | rise | 131.36 | 128.61 | +2.14 |
| TT_700mV_25C | R | pex | 40 | fall | 124.24 | 123.93 | +0.26 |
| FF_770mV_0C | R | pex | 40 | rise | 92.93 | 90.11 | +3.13 |
| FF_770mV_0C | R | pex | 40 | fall | 87.79 | 86.55 | +1.43 |
| SS_630mV_100C | R | pex | 40 | rise | 199.24 | 195.93 | +1.69 |
| SS_630mV_100C | R | pex | 40 | fall | 189.62 | 190.85 | -0.65 |

Worst: FF_770mV_0C R output rise, +3.13 %.
