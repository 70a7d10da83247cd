# Margin rows, attempt 2: AC-coupled rectifier

Change: the rectifier of lucai_level took YP and YN through four MIM units each, its gates biased on the common mode through 85 kohm, and the reference device went from 9 to 8.8 um.

Run: `signoff sim signoff/lucai.toml margin --corner ss_hot --out build/signoff/m40` at 04:47 UTC, stopped after the first 20 samples.

| Figure | Result |
|---|---|
| Samples without oscillation | 4 of 20 (1, 4, 11, 15) |
| gm ratio, code 31 | 1.33 (sample 3) |

In sample 1 the start burst left the pair latched, YP at 0.52 V and YN at 1.24 V, with TG driven to 1.24 V. In sample 4 the oscillation died after the burst and TG sat at 0.47 to 0.55 V, rising too slowly to restart it. The change was taken back; the tree keeps attempt 1's circuit.
