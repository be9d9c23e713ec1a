"""Bench outbuf: the output buffer at 6 GHz into the tile's 20 fF clock load.

Drive: a 6 GHz PULSE with 18 ps edges through 100 ohm into a kit INVx2 on its own supply (the
level the DCO's ck_out tap buffer presents), so the buffer sees a real edge and a real source
impedance. Load: 20 fF x cap_scale on out. The buffer has its own supply source, so its power
(load included) is measured alone, over whole periods after the first few have settled.

Figures (all from run outbuf_<corner>):
  outbuf_duty_pct   high time over period at out, at VDD/2, mean over the measured periods
  outbuf_power_mw   power drawn from the buffer's supply, 20 fF load included
  outbuf_rise_ps    10-90 % rise time at out, mean over the measured periods
  outbuf_fall_ps    90-10 % fall time at out
  outbuf_delay_ps   in (rising, VDD/2) to out (falling, VDD/2): the buffer inverts
  outbuf_duty_in_pct  low time over period at in (the driver's): out's duty less this is the
                    buffer's own distortion
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kitcells  # noqa: E402
import measure  # noqa: E402
import spicelib  # noqa: E402

F_CLK = 6e9
T = 1 / F_CLK
SETTLE = 6          # periods before the measured window
MEASURE = 12        # whole periods measured


def deck(vdd):
    t_start = SETTLE * T
    t_stop = (SETTLE + MEASURE) * T
    # signoff never sees a command bench's deck, so the bench brings its driving kit cell itself
    driver = kitcells.write(["INVx2_ASAP7_75t_L"], spicelib.workdir() / "kit_cells.sp",
                            netlist=spicelib.env("SIGNOFF_NETLIST"))
    return f"""
.include {driver}
.option method=trap
Vdrv vdrv 0 {{vdd}}
Vbuf vbuf 0 {{vdd}}
* 6 GHz clock, 18 ps edges, through 100 ohm into a kit inverter: the driving stage of ck_out
Vclk src 0 pulse(0 {{vdd}} 20p 18p 18p {T / 2 * 1e12 - 18:.3f}p {T * 1e12:.3f}p)
Rsrc src drv {{100*res_scale}}
Cw_drv drv 0 {{cw}}
Xdrv 0 vdrv drv in INVx2_ASAP7_75t_L
Xdut vbuf 0 in out outbuf
* the tile's clock load
Cload out 0 {{20f*cap_scale}}
.tran 0.25p {t_stop * 1e12:.3f}p 0 0.5p
.meas tran ibuf avg i(Vbuf) from={t_start * 1e12:.3f}p to={t_stop * 1e12:.3f}p
.control
run
wrdata outbuf_wave.txt v(in) v(out)
.endc
"""


def main():
    vdd = spicelib.param("vdd")
    name = f"outbuf_{spicelib.corner()}"
    wave_file = spicelib.workdir() / "outbuf_wave.txt"
    wave_file.unlink(missing_ok=True)       # never read a waveform left by an earlier run
    meas = spicelib.run(name, deck(vdd), minutes=5, required=["ibuf"])
    wave = measure.read_wrdata(wave_file, ["v(in)", "v(out)"])
    t, vin, vout = wave["time"], wave["v(in)"], wave["v(out)"]
    t_start = SETTLE * T
    win = t >= t_start - 0.5 * T
    lo, hi = float(np.min(vout[win])), float(np.max(vout[win]))
    if lo > 0.1 * vdd or hi < 0.9 * vdd:
        raise spicelib.SimulationFailed(f"{name}: out swings {lo:.3f} to {hi:.3f} V, not rail to rail")

    def after(x):
        return x[x >= t_start]

    rise_mid = after(measure.edges(t, vout, 0.5 * vdd, rising=True))
    fall_mid = after(measure.edges(t, vout, 0.5 * vdd, rising=False))
    duty = measure.duty_cycle(rise_mid, fall_mid)
    if len(rise_mid) < MEASURE - 1:
        raise spicelib.SimulationFailed(f"{name}: {len(rise_mid)} output periods, expected {MEASURE}")
    f_out = measure.frequency(rise_mid)
    if abs(f_out / F_CLK - 1) > 1e-3:
        raise spicelib.SimulationFailed(f"{name}: out runs at {f_out / 1e9:.4f} GHz, not 6 GHz")

    rise = float(np.mean(measure.transition_times(t, vout, 0.1 * vdd, 0.9 * vdd, t_start, 0.5 * T)))
    fall = float(np.mean(measure.transition_times(t, vout, 0.9 * vdd, 0.1 * vdd, t_start, 0.5 * T)))
    in_rise = after(measure.edges(t, vin, 0.5 * vdd, rising=True))
    in_fall = after(measure.edges(t, vin, 0.5 * vdd, rising=False))
    duty_in_low = 1 - measure.duty_cycle(in_rise, in_fall)
    delay = float(np.mean(measure.edge_delays(in_rise, fall_mid, 0.5 * T)))

    spicelib.figure("outbuf_duty_pct", 100 * duty)
    spicelib.figure("outbuf_power_mw", -meas["ibuf"] * vdd * 1e3)
    spicelib.figure("outbuf_rise_ps", rise * 1e12)
    spicelib.figure("outbuf_fall_ps", fall * 1e12)
    spicelib.figure("outbuf_delay_ps", delay * 1e12)
    spicelib.figure("outbuf_duty_in_pct", 100 * duty_in_low)


if __name__ == "__main__":
    try:
        main()
    except (spicelib.SimulationFailed, ValueError, KeyError, OSError) as exc:
        print(f"outbuf bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
