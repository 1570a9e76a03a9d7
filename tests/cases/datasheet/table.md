| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Comparator input-referred noise at the trip point | at most 0.6 | 0.569773 | mV | fs_70c_1v62 vref=0.2 | 0.470013 | 0.569773 | met on the schematic |
| Settling of the preamp tail current to within 1% | at most 2000 | 663.37 | ns | tt_27c_1v80 | 663.37 | 663.37 | met on the schematic |
