| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Comparator energy per decision, extracted, typical, 1.8 V | at most 300 | 463.24 | fJ | typical | 463.24 | 463.24 | missed |
| SNDR at -1 dBFS near Nyquist, model, worst of 20 capacitor-mismatch draws | at least 55 | 54.5 | dB | slow | 54.5 | 54.5 | missed |
