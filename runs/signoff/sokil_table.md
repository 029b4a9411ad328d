# written by signoff run signoff/sokil.toml (spec/table.md) in the CI rehearsal of commit 40b7fcd
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest output frequency reached by the bands | at most 600 | 543.76 | MHz | ff_n40C_1v89 | 440.73 | 543.76 | met on the schematic |
| Highest output frequency reached by the bands | at least 800 | 863.76 | MHz | ss_125C_1v71 | 863.76 | 973.94 | met on the schematic |
| Least overlap of adjacent bands that reach 600 to 800 MHz | at least 3 | 3.335 | % | ss_125C_1v71 | 3.335 | 5.612 | met on the schematic |
| Worst spacing error among the eight phases, injection running, before trim | at most 8 |  | ps |  |  |  | not measured |
| Lock reached and held on transistors at typical, 800 MHz (1 = held) | at least 1 | 1 | flag | tt_25C_1v80 fref_mhz=100 | 1 | 1 | met on the schematic |
| Lock reached and held on transistors (1 = held) | at least 1 | 1 | flag | tt_25C_1v80 fref_mhz=75 | 1 | 1 | met on the schematic |
| Timing error at injection after tracking settles, before any trim | at most 25 | 17.16 | ps | tt_25C_1v80 fref_mhz=75 | 1.59 | 17.16 | met on the schematic |
| Reference cycles from standby, stored codes and 60 degree phase error, to a settled timing error of 25 ps | at most 20 |  | cycles |  |  |  | not measured |
| Relock from standby within 8 reference cycles (stretch) | at most 8 |  | cycles |  |  |  | not measured (stretch) |
| Reference spur at the output, closed loop | at most -32 | -37.79 | dBc | ss_125C_1v71 fref_mhz=100 | -53.45 | -37.79 | met on the schematic |
| Supply power at 800 MHz, buffers loaded | at most 10 | 8.291 | mW | tt_25C_1v80 fref_mhz=100 | 8.291 | 8.291 | met on the schematic |
| Model against transistors: fine-code trajectory after a 1% reference step | at most 20 |  | % |  |  |  | not measured |
| Model against transistors: timing-error trajectory after a 1% reference step | at most 20 |  | % |  |  |  | not measured |
| Cold start, band search included, to lock at a 75 MHz reference | at most 10 | 4.0267 | us | ss_125C_1v71 fref_mhz=75 | 3.6133 | 4.0267 | met on the schematic |
| Integrated jitter 10 kHz to 50 MHz at 800 MHz, an estimate from ring .noise and the ISF | at most 10 |  | ps |  |  |  | not measured |
| Integrated jitter estimate within 7 ps rms (stretch) | at most 7 |  | ps |  |  |  | not measured (stretch) |
| Bandwidth of the frequency-tracking integrator | at most 2 | 1.7263 | MHz | ff_n40C_1v89 fref_mhz=100 | 1.1967 | 1.7263 | met on the schematic |
| cocotb tests run: at least one for each function of the logic | at least 6 | 30 | tests | tt_25C_1v80 | 30 | 30 | met |
| cocotb tests that fail | at most 0 | 0 | tests | tt_25C_1v80 | 0 | 0 | met |
| Outputs still unknown after reset in Icarus | at most 0 | 0 | outputs | tt_25C_1v80 | 0 | 0 | met |
| Verilator lint warnings on the RTL | at most 0 | 0 | warnings | tt_25C_1v80 | 0 | 0 | met |
| Worst setup slack of the routed logic at 100 MHz, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed logic, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing and KLayout DRC violations of the routed logic | at most 0 |  | violations |  |  |  | not measured |
| Antenna violations of the routed logic | at most 0 |  | violations |  |  |  | not measured |
| Area of the drawn ring core, reported | no limit |  | um2 |  |  |  | not measured (stretch) |
| Core area of the routed logic, reported | no limit |  | um2 |  |  |  | not measured (stretch) |
| Power of the routed logic at 100 MHz, reported for the total | no limit |  | mW |  |  |  | not measured (stretch) |
| Offset of the detection path, the worse arbiter, mean and three sigma over mismatch | at least -2, at most 2 | -28.238 | ps | tt_25C_1v80, 3sigma of 30 samples | -28.238 | 19.014 | missed on the schematic |
