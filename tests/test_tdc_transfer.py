"""Tests of the TDC bench's measurement functions (benches/tdc.py) on signals with known answers."""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import tdc  # noqa: E402

PS = 1e-12


def ideal(step=8 * PS, zero=16.0, dnl=None):
    """Thresholds of a 32-step TDC with this step whose zero-delay code is ZERO (round convention)."""
    th = [(k + 0.5 - zero) * step for k in range(32)]
    for k, extra in (dnl or {}).items():
        th[k] += extra
    return th


class Thresholds(unittest.TestCase):
    def test_known_answer(self):
        # crossing 300 ps after ref, clock 290 ps after div, aperture 17 ps: flips at -7 ps
        th = tdc.thresholds(1.0e-9, 1.05e-9, [1.3e-9], [1.34e-9], 17 * PS)
        self.assertAlmostEqual(th[0] / PS, 300 - 290 - 17, places=6)

    def test_later_div_lowers_threshold_not_raises(self):
        # the same circuit delays: a later div shifts both the clock and t_div, threshold unchanged
        a = tdc.thresholds(0.0, 0.0, [0.3e-9], [0.31e-9], 0.0)[0]
        b = tdc.thresholds(0.0, 20 * PS, [0.3e-9], [0.33e-9], 0.0)[0]
        self.assertAlmostEqual(a / PS, b / PS, places=6)
        self.assertAlmostEqual(a / PS, -10.0, places=6)

    def test_garbled(self):
        with self.assertRaises(tdc.BadInput):
            tdc.thresholds(0.0, 0.0, [1e-9, float("nan")], [1e-9, 1e-9], 0.0)
        with self.assertRaises(tdc.BadInput):
            tdc.thresholds(0.0, 0.0, [1e-9], [1e-9, 2e-9], 0.0)
        with self.assertRaises(tdc.BadInput):
            tdc.thresholds(0.0, 0.0, [], [], 0.0)


class Transfer(unittest.TestCase):
    def test_ideal(self):
        fig = tdc.transfer_figures(ideal())
        self.assertAlmostEqual(fig["step_ps"], 8.0, places=6)
        self.assertAlmostEqual(fig["zero_code"], 16.0, places=6)
        self.assertAlmostEqual(fig["offset_ps"], 0.0, places=6)
        self.assertAlmostEqual(fig["range_ps"], 31 * 8.0, places=6)
        self.assertAlmostEqual(fig["dnl_max"], 0.0, places=6)

    def test_offset_sign_and_size(self):
        # zero delay reads 17.25: 1.25 codes of 12 ps above 16, +15 ps; and the other way
        up = tdc.transfer_figures(ideal(step=12 * PS, zero=17.25))
        self.assertAlmostEqual(up["zero_code"], 17.25, places=6)
        self.assertAlmostEqual(up["offset_ps"], 15.0, places=6)
        self.assertAlmostEqual(up["step_ps"], 12.0, places=6)
        down = tdc.transfer_figures(ideal(step=4 * PS, zero=15.6))
        self.assertAlmostEqual(down["offset_ps"], -1.6, places=6)

    def test_dnl_worst_either_way(self):
        # one code 1.5 ps wider than the rest, another narrower: the worst is picked both orders
        wide = tdc.transfer_figures(ideal(dnl={k: 1.5 * PS for k in range(20, 32)}))
        narrow = tdc.transfer_figures(ideal(dnl={k: -3.0 * PS for k in range(5, 32)}))
        step = (31 * 8 + 1.5) / 31
        self.assertAlmostEqual(wide["dnl_max"], abs((8 + 1.5) / step - 1), places=6)
        step = (31 * 8 - 3.0) / 31
        self.assertAlmostEqual(narrow["dnl_max"], abs((8 - 3.0) / step - 1), places=6)
        # code 10 one ps wide of the rest, code 25 two ps narrow: the narrow one is the worst
        both = tdc.transfer_figures(ideal(dnl={**{k: 1.0 * PS for k in range(10, 25)}, **{k: -1.0 * PS for k in range(25, 32)}}))
        step = (31 * 8 - 1.0) / 31
        self.assertAlmostEqual(both["dnl_max"], abs((8 - 2.0) / step - 1), places=6)
        # the same two codes the other way round: code 10 two ps narrow, code 25 one ps wide
        flip = tdc.transfer_figures(ideal(dnl={**{k: -2.0 * PS for k in range(10, 25)}, **{k: -1.0 * PS for k in range(25, 32)}}))
        step = (31 * 8 - 1.0) / 31
        self.assertAlmostEqual(flip["dnl_max"], abs((8 - 2.0) / step - 1), places=6)

    def test_alternating_widths(self):
        # odd and even samplers deciding apart pair the codes: widths 5 and 11 ps, step 8
        th = [(k + 0.5 - 16) * 8 * PS + (1.5 * PS if k % 2 else -1.5 * PS) for k in range(32)]
        fig = tdc.transfer_figures(th)
        step = (31 * 8 + 3.0) / 31
        self.assertAlmostEqual(fig["step_ps"], step, places=6)
        self.assertAlmostEqual(fig["dnl_max"], 1 - 5.0 / step, places=6)      # the narrow code, not 11 / step - 1

    def test_partial_zero_code(self):
        th = ideal(zero=16.3)[13:19]
        self.assertAlmostEqual(tdc.zero_code(th, 13), 16.3, places=6)

    def test_bad_transfers_fail(self):
        with self.assertRaises(tdc.BadInput):
            tdc.transfer_figures(ideal()[:31])                  # a sampler missing
        th = ideal()
        th[20], th[21] = th[21], th[20]
        with self.assertRaises(tdc.BadInput):
            tdc.transfer_figures(th)                            # out of order
        with self.assertRaises(tdc.BadInput):
            tdc.zero_code(ideal(zero=6)[13:19], 13)             # zero not in the part given
        with self.assertRaises(tdc.BadInput):
            tdc.transfer_figures([])


class Codes(unittest.TestCase):
    def test_agree_and_disagree(self):
        th = ideal()
        bits = [1.0 if t < 0 else 0.0 for t in th]
        self.assertEqual(sum(bits), 16)
        self.assertEqual(tdc.code_errors(th, 0.0, bits), [])
        wrong = list(bits)
        wrong[20] = 1.0
        self.assertEqual(tdc.code_errors(th, 0.0, wrong), [20])
        # swapped sense (q = 1 before the edge) fails on every judged sampler
        self.assertEqual(len(tdc.code_errors(th, 0.0, [1.0 - b for b in bits])), 32)

    def test_guard(self):
        th = ideal()
        bits = [1.0 if t < 0 else 0.0 for t in th]
        bits[16] = 1.0                                         # sampler 16 flips at +4 ps
        self.assertEqual(tdc.code_errors(th, 3.1 * PS, bits), [])
        self.assertEqual(tdc.code_errors(th, 2.9 * PS, bits), [16])
        self.assertEqual(tdc.code_errors(th, 3.5 * PS, bits, guard=0.3 * PS), [16])

    def test_garbled(self):
        with self.assertRaises(tdc.BadInput):
            tdc.code_errors(ideal(), 0.0, [0.5] * 32)
        with self.assertRaises(tdc.BadInput):
            tdc.code_errors(ideal(), 0.0, [1.0] * 10)


class Aperture(unittest.TestCase):
    def test_known_answer_both_orders(self):
        slack = [x * PS for x in (10, 12, 14, 16, 18, 20)]
        passed = [1, 1, 1, 0, 0, 0]
        self.assertAlmostEqual(tdc.aperture_from_sweep(slack, passed) / PS, 15.0, places=6)
        self.assertAlmostEqual(tdc.aperture_from_sweep(slack[::-1], passed[::-1]) / PS, 15.0, places=6)

    def test_not_one_step_fails(self):
        slack = [x * PS for x in range(6)]
        for passed in ([1, 0, 1, 0, 0, 0], [0, 0, 0, 1, 1, 1], [1] * 6, [0.4] * 6):
            with self.assertRaises(tdc.BadInput):
                tdc.aperture_from_sweep(slack, passed)
        with self.assertRaises(tdc.BadInput):
            tdc.aperture_from_sweep(slack, [1, 0])


class ThreeSigma(unittest.TestCase):
    def test_known(self):
        self.assertAlmostEqual(tdc.three_sigma([1.0, 2.0, 3.0, 4.0]), 3 * 1.2909944487, places=6)
        self.assertAlmostEqual(tdc.three_sigma([4.0, 3.0, 2.0, 1.0]), 3 * 1.2909944487, places=6)

    def test_too_few_or_garbled(self):
        with self.assertRaises(tdc.BadInput):
            tdc.three_sigma([1.0, 2.0])
        with self.assertRaises(tdc.BadInput):
            tdc.three_sigma([1.0, float("inf"), 2.0])


class Shifts(unittest.TestCase):
    def test_known_and_sign(self):
        # thresholds 3 ps earlier than nominal: zero delay reads higher, offset +3 ps
        nominal = [(k + 0.5 - 16) * 8 * PS for k in range(13, 19)]
        early = [t - 3 * PS for t in nominal]
        a, b = tdc.slice_shifts([nominal, early])
        self.assertAlmostEqual((b - a) / PS, 3.0, places=6)
        self.assertAlmostEqual(a / PS, 0.0, places=6)

    def test_garbled(self):
        with self.assertRaises(tdc.BadInput):
            tdc.slice_shifts([[1e-12, float("nan")]])
        with self.assertRaises(tdc.BadInput):
            tdc.slice_shifts([[]])


class Slice(unittest.TestCase):
    NET = """
.subckt inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=2
Np y a vdd vdd pmos_lvt l=20n nfin=2
Cw y vss {cw}
.ends inv
.subckt sa clk inp inn q vdd vss
Nt t clk vss vss nmos_lvt l=20n nfin=3
Ni q inp t vss nmos_lvt l=20n nfin=2
Nj q2 inn t vss nmos_lvt l=20n nfin=2
Npp q clk vdd vdd pmos_lvt l=20n nfin=1
.ends sa
.subckt tdc vdd vss ref div QS ckr
Xl1 ref l1 vdd vss inv
Xl2 l1 l2 vdd vss inv
Xl3 l2 l3 vdd vss inv
Xs0 div ref l1 q0 vdd vss sa
Xs1 div l2 l1 q31 vdd vss sa
.ends tdc
""".replace("QS", tdc.QS)
    PORTS = ["vdd", "0", "ref", "div"] + tdc.QS.split() + ["ckr"]

    def test_prune_lumps_gate_load(self):
        subs = tdc.parse_subckts(self.NET)
        flat = tdc.flatten(subs, "tdc", self.PORTS)
        self.assertEqual(sum(e[0] == "N" for e in flat), 14)
        self.assertEqual(flat[0][1:3], ("xl1.nn", ["xdut.l1", "ref", "0", "0"]))
        kept = tdc.slice_netlist(subs, keep=(0, 0))
        names = [e[1] for e in kept]
        self.assertNotIn("xs1.ni", names)
        self.assertIn("xl1.nn", names)
        self.assertNotIn("xl2.nn", names)                    # past tap keep+1
        lumps = {e[1]: (e[2], e[3][-1]) for e in kept if e[0] == "N" and e[1].startswith("lump")}
        # l1 keeps sampler 0's input; stage 2 becomes a dummy inverter (2 + 2 fins) with an output
        # of its own, sampler 1's input a gate over a channel from vdd to a held node
        self.assertEqual(lumps["lumpn_xdut.l1"], (["lumpo_xdut.l1", "xdut.l1", "0", "0"], "nfin=2"))
        self.assertEqual(lumps["lumpp_xdut.l1"], (["lumpo_xdut.l1", "xdut.l1", "vdd", "vdd"], "nfin=2"))
        self.assertEqual(lumps["lumpi_xdut.l1"], (["vdd", "xdut.l1", "lumpx_xdut.l1", "0"], "nfin=2"))
        self.assertEqual(lumps["lumpf_xdut.l1"], (["vdd", "vdd", "lumpx_xdut.l1", "0"], "nfin=1"))
        # sampler 1's tail and precharge device become a dummy inverter on div
        self.assertEqual(lumps["lumpn_div"][1], "nfin=3")
        self.assertEqual(lumps["lumpp_div"][1], "nfin=1")
        self.assertEqual(len(lumps), 6)                      # nothing lumped on l2, which is gone
        # no device of the slice has its source, drain and bulk on one node
        for kind, name, nodes, _ in kept:
            if kind == "N":
                self.assertNotEqual(nodes[0], nodes[2], name)
        # every lump's own node carries its wire load
        caps = {e[2][0] for e in kept if e[0] == "C"}
        self.assertTrue({"lumpo_xdut.l1", "lumpx_xdut.l1", "lumpo_div"} <= caps)

    def test_rail_load_not_an_inverter_fails(self):
        net = self.NET.replace("Npp q clk vdd vdd pmos_lvt l=20n nfin=1\n", "")
        with self.assertRaises(Exception):
            tdc.slice_netlist(tdc.parse_subckts(net), keep=(0, 0))

    def test_delvtrand_on_every_device(self):
        subs = tdc.parse_subckts(self.NET)
        flat = tdc.flatten(subs, "tdc", self.PORTS)
        n = sum(e[0] == "N" for e in flat)
        text = tdc.flat_text(flat, [0.001 * i for i in range(n)])
        lines = [ln for ln in text.splitlines() if ln.startswith("N")]
        self.assertEqual(len(lines), n)
        self.assertTrue(all("delvtrand=" in ln for ln in lines))
        self.assertEqual(len({ln.split("delvtrand=")[1] for ln in lines}), n)
        self.assertFalse(any("delvtrand" in ln for ln in text.splitlines() if ln.startswith("C")))

    def test_continuation_after_a_comment(self):
        # a device line's end-of-line comment does not swallow the junction parameters under it
        subs = tdc.parse_subckts(".subckt inv a y vdd vss\nNn y a vss vss nmos_lvt l=20n nfin=2   $ 2 fins\n"
                                 "+ asej=1.35e-15 adej=1.35e-15 psej=158n pdej=158n\n.ends inv\n")
        self.assertEqual(subs["inv"][1][0][-4:], ["asej=1.35e-15", "adej=1.35e-15", "psej=158n", "pdej=158n"])

    def test_unknown_element_fails(self):
        subs = tdc.parse_subckts(".subckt tdc a b\nR1 a b 1k\n.ends\n")
        with self.assertRaises(Exception):
            tdc.flatten(subs, "tdc", ["a", "b"])


class StepAndZero(unittest.TestCase):
    """What step_and_zero gives another bench: the transfer's step, zero code and its 32 thresholds,
    ascending, as transfer() measured them (the runs themselves stood in for)."""

    def test_thresholds_returned(self):
        from unittest import mock
        th = ideal(7.31 * PS, 16.15, {20: 2 * PS})
        fig = dict(tdc.transfer_figures(th), th=th)
        with mock.patch.object(tdc, "run_transfer", lambda: {}), mock.patch.object(tdc, "aperture_ps", lambda: (0.0, 0.0)), \
                mock.patch.object(tdc, "transfer", lambda v, aperture: fig):
            got = tdc.step_and_zero()
        self.assertEqual(got["tdc_thresholds_s"], th)
        self.assertEqual(len(got["tdc_thresholds_s"]), 32)
        self.assertTrue(all(b > a for a, b in zip(th, th[1:])))
        self.assertAlmostEqual(got["tdc_step_ps"], 7.31, places=9)
        self.assertAlmostEqual(got["tdc_zero_code"], 16.15, places=9)


if __name__ == "__main__":
    unittest.main()
