| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Comparator energy per decision, extracted, typical, 1.8 V | at most 300 | 463.24 | fJ | typical | missed |
