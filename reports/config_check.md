# Config check: configs/sky130.conf

lambda = 75 nm
L  = 0.150 um (n), 0.150 um (p)
Wn = 0.450 um (std_n_width 6)
Wp = 0.750 um (std_p_width 10)
p_n_ratio = 1.512  (P width of a `=>` complement = N width x ratio)
weak_to_strong_ratio = 0.1

| model | default W um | min W um (areaid.sc) | default L um | min L um | verdict |
|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 0.450 | 0.36 | 0.150 | 0.15 | ok |
| sky130_fd_pr__pfet_01v8 | 0.750 | 0.36 | 0.150 | 0.15 | ok |
| sky130_fd_pr__pfet_01v8_hvt | 0.750 | 0.36 | 0.150 | 0.15 | ok |
| sky130_fd_pr__nfet_01v8_lvt | 0.450 | 0.42 | 0.150 | 0.15 | ok |
| sky130_fd_pr__pfet_01v8_lvt | 0.750 | 0.42 | 0.150 | 0.35 | L raised to 0.35 (lvt P rule) |

Minimum W outside areaid.standardc: 0.42 um. nfet_01v8 with W < 0.42 um is written as sky130_fd_pr__special_nfet_01v8 (Magic's name inside areaid.standardc).
