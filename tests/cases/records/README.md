# Bench records

Records written by the project's own benches on the extracted tile at tt, for the design of commit 7e61067, and kept as test inputs for the post scripts.

| File | Run | Content |
|---|---|---|
| hipass_mid_1n.txt | `signoff sim signoff/ardlam.toml hipass --corner tt --samples 0` | The 1 nA record at the middle VM setting, 1 mHz to 1 MHz (corner 712.2 Hz) |
| hipass_mid_1n_cut.txt | the same | Its first 120 lines, ending at 794 Hz before the plateau |
| startup.txt | `signoff sim signoff/ardlam.toml startup --corner tt --samples 0` | The whole 2 s record (settle_ms 0.0562) |
| startup_cut.txt | the same | Its first 100 lines, ending at 56.2 us |
