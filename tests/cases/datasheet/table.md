| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Range row, made up | at least 0 | 20 | MHz | ff | 20 | 90 | met on the schematic |
| Margin row, made up | at least 50 | 51 | deg | ss | 51 | 57.5 | met on the schematic |
| Logic row, made up | at most 0 | 2 | cases | tt | 2 | 2 | missed |
