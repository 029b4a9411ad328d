# written by signoff run signoff/sokil.toml (spec/table.md) in the CI rehearsal of commit 2422b5a
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest output frequency reached by the bands | at most 600 | 537.86 | MHz | ff_n40C_1v89 | 436.19 | 537.86 | met on the schematic |
| Highest output frequency reached by the bands | at least 800 | 855.54 | MHz | ss_125C_1v71 | 855.54 | 963.86 | met on the schematic |
| Least overlap of adjacent bands that reach 600 to 800 MHz | at least 3 | 3.369 | % | ss_125C_1v71 | 3.369 | 5.633 | met on the schematic |
| Worst spacing error among the eight phases, injection running, before trim | at most 8 |  | ps |  |  |  | not measured |
| Lock reached and held on transistors at typical, 800 MHz (1 = held) | at least 1 | 1 | flag | tt_25C_1v80 fref_mhz=100 | 1 | 1 | met on the schematic |
| Lock reached and held on transistors (1 = held) | at least 1 | 0 | flag | ss_125C_1v71 fref_mhz=100 | 0 | 1 | missed on the schematic |
| Timing error at injection after tracking settles, before any trim | at most 25 | 30.47 | ps | ss_125C_1v71 fref_mhz=100 | 12.07 | 30.47 | missed on the schematic |
| Reference cycles from standby, stored codes and 60 degree phase error, to a settled timing error of 25 ps | at most 20 | 15 | cycles | ff_n40C_1v89 fref_mhz=75 | 7 | 15 | met on the schematic |
| Relock from standby within 8 reference cycles (stretch) | at most 8 | 15 | cycles | ff_n40C_1v89 fref_mhz=75 | 7 | 15 | missed on the schematic (stretch) |
| Reference spur at the output, closed loop | at most -32 | -36.93 | dBc | ss_125C_1v71 fref_mhz=100 | -56.84 | -36.93 | met on the schematic |
| Supply power at 800 MHz, buffers loaded | at most 10 | 8.214 | mW | tt_25C_1v80 fref_mhz=100 | 8.214 | 8.214 | met on the schematic |
| Model against transistors: fine-code trajectory after a 1% reference step | at most 20 | 8.229 | % | ss_125C_1v71 fref_mhz=75 | 0 | 8.229 | met on the schematic |
| Model against transistors: timing-error trajectory after a 1% reference step | at most 20 | 50.45 | % | tt_25C_1v80 fref_mhz=100 | 2.827 | 50.45 | missed on the schematic |
| Cold start, band search included, to lock at a 75 MHz reference | at most 10 | 5.9067 | us | ss_125C_1v71 fref_mhz=75 | 3.8133 | 5.9067 | met on the schematic |
| Integrated jitter 10 kHz to 50 MHz at 800 MHz, an estimate from ring .noise and the ISF | at most 10 |  | ps |  |  |  | not measured |
| Integrated jitter estimate within 7 ps rms (stretch) | at most 7 |  | ps |  |  |  | not measured (stretch) |
| Bandwidth of the frequency-tracking integrator | at most 2 | 1.7396 | MHz | ff_n40C_1v89 fref_mhz=100 | 1.2763 | 1.7396 | met on the schematic |
| cocotb tests run: at least one for each function of the logic | at least 6 | 22 | tests | tt_25C_1v80 | 22 | 22 | met |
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
