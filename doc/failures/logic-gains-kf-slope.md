# logic: the bandwidth rose at the low N where K_f is larger

**Failure.** Model bench files, task bw after the normalisation over the physical range: ss
9.6 to 12.9 MHz against 13 (N = 16, seed 3: 12.89 MHz), tt 10.1 to 11.9; the bandwidth was
highest at the middle and low N.

**Cause.** The gains took g(N) = g_f x 24 / N, K_f the 6 GHz code's at every N; at ss K_f is 1.75
MHz at the 6 GHz code (n = 23) and 1.9 to 2.0 MHz at n = 7 to 15, so g, and the bandwidth with
it, was up to 14 % above the design at N = 13 to 18.

**Fix.** rtl/gains.sv takes q16 at N from the band search's line through N = 24 and N = 12 (q_n,
16 f_ref / K_f at N): g(N) = 48 M24 / (N q_n); alpha and beta after two divisions (a new N) or
three (new registers, q16 first). Flat where only N = 24 is known.

**Runs.** bw on the bench files: tt 9.32 to 11.05, ss 9.45 to 11.09, ff 9.18 to 10.91 MHz
(peaking 1.49, 1.58, 1.36 dB). Logic bench gains_over_n_ss_bench failed before the change
(alpha 4147 at N = 20 against 3894), passes after.
