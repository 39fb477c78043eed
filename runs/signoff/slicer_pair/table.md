| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Time for a 20 mV differential input to resolve to rail, both StrongARMs of the pair, extracted | at most 700 | 368.62 | ps | ss_cold | 319.9 | 368.62 | met |
