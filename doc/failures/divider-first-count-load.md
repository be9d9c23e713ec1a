# divider: no fixed restart state gives a first count of N - 2

**Seen:** the cycle model of the four-cell chain (cell i: q1 <= not (q1 or q2), q2 <= q1 and modin
and p, mo <= q1 and modin), loaded at release with every state whose bits are 0, 1, p_i or not p_i
(cells 3 and 4 alike), N = 12..24: only first counts of exactly N were found; none of N - 1 or N - 2.
With two ck flops after the reference edge, a first count of N puts the first div edge 1 to 2 ck
periods late (+T_dco to +2 T_dco), outside R3.

**Cause:** shortening the first count by two ck periods is a decrement of the chain's mixed-radix
state: whether cell 3 or 4 must be pre-ticked depends on p1 and p2 (a borrow), and a pre-ticked cell
has its clock (the previous cell's q1) high, where a static load cannot set a single-phase flop.

**Fix:** all cell clocks low under hold (q1 = 0 in cells 1 to 3) and N - 2 written into the
pending-swallow bits q2: cell 1 q2 = p0, cell 2 q2 = not p1, cell 3 q2 = p2 xnor p1, cell 4 q1 =
not (p3 or p2 or p1) (the borrow past 2^4 for N = 16, 17), everything else 0. A search over all
512 such states per N found this one for every N; it holds for N = 10..25. p stays at N throughout.
