| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole channel with the TIA core drawn and extracted: the lesser -3 dB bandwidth of the two gain ends (VC = 0.1 V and 1.7 V, narrowest ladder) against the 1 MHz transimpedance | at least 15 | 29.717 | MHz | ss_cold | 29.717 | 38.048 | met |
