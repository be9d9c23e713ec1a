# dco: with bias and header in place the range was 2.66 to 9.56 GHz at tt

**Seen:** scratch lumped ring with the bias block, 36 base units, header 600 fins: lowest code
2.66 GHz (target <= 2.2 at tt, review R6), highest 9.56 GHz, ratio 3.6 against the 4.7 of drive.

**Cause:** loads that do not scale with the enabled units (160 um of wire a phase, the fine row's
gates and drains, six tap buffers) and the header's drop at the top codes (85 mV at 3.3 mA with
600 fins) both compress the frequency ratio below the drive ratio (base + 128) / base.

**Fix:** 28 base units (drive ratio 5.6) and a 1000-fin header (52 mV at the top code at tt):
2.18 to 10.1 GHz at tt, 7.6 GHz at the top at ss, 2.65 GHz at the bottom at ff (same runs).
