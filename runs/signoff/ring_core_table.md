# written by signoff run signoff/ring_core.toml (spec/table.md) in the CI rehearsal of commit 40b7fcd
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Worst spacing error among the eight nodes of the drawn ring core, free-running, injection and stop gates off | at most 8 | 7.995 | ps | ff_n40C_1v89 | 7.687 | 7.995 | met on the schematic |
| Area of the drawn ring core with its injection devices and band bank, reported | no limit |  | um2 |  |  |  | not measured (stretch) |
