<!-- written by fileadder.montecarlo from build/signoff/central/report.json and spec/values.csv -->
# Mismatch samples

These figures come from `signoff run signoff/central.toml` (signoff 1.6c, verdict PASS). Each sampled row was simulated once for every sample on the extracted cells, with the kit's mismatch sections at the typical corner and one fixed seed a sample. The nominal value is the unsampled row of the same figure at that corner.

| Row | Figure | Limit | Nominal | Mean | Standard deviation | Worst | Seed of the worst | Past the limit |
|---|---|---|---|---|---|---|---|---|
| `mc_precharge_nand2_af` | `precharge.nand2_af_na` | at most 50 nA | 0.5206 | 0.5204 | 0.005604 | 0.5354 | 189 | 0 of 200 |
| `mc_precharge_inv_bu` | `precharge.inv_bu_na` | at most 50 nA | 0.02024 | 0.02335 | 0.004665 | 0.04009 | 88 | 0 of 200 |
| `mc_precharge_levels` | `precharge.missed_levels` | at most 0 | 0 | 0 | 0 | 0 | 1 | 0 of 200 |
| `mc_noise_nand2_af` | `margins.nand2_af_nm_v` | at least 0.1 V | 0.5243 | 0.5145 | 0.01109 | 0.4811 | 65 | 0 of 200 |
| `mc_noise_inv_bu` | `margins.inv_bu_nm_v` | at least 0.1 V | 0.5258 | 0.5146 | 0.009849 | 0.4811 | 144 | 0 of 200 |
| `mc_latch_write` | `margins.latch_write_v` | at least 0.1 V | 0.5648 | 0.5645 | 0.01178 | 0.5268 | 91 | 0 of 200 |
| `mc_latch_read` | `margins.latch_read_v` | at least 0.1 V | 0.4719 | 0.4702 | 0.01266 | 0.4349 | 118 | 0 of 200 |

The standard deviation is that of the samples (divided by n - 1). A histogram of each row is in `doc/montecarlo/`.

![mc_precharge_nand2_af](montecarlo/mc_precharge_nand2_af.png)
![mc_precharge_inv_bu](montecarlo/mc_precharge_inv_bu.png)
![mc_precharge_levels](montecarlo/mc_precharge_levels.png)
![mc_noise_nand2_af](montecarlo/mc_noise_nand2_af.png)
![mc_noise_inv_bu](montecarlo/mc_noise_inv_bu.png)
![mc_latch_write](montecarlo/mc_latch_write.png)
![mc_latch_read](montecarlo/mc_latch_read.png)
