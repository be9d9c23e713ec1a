# Bench model at ss, run dco_preset: the ngspice error of the clean-clone run of e077994

**Question.** In the clean-clone CI run of commit e077994, bench model at ss in the planted TDC
fault's copy (tests/faults/tdc_stage_fins.patch) stopped on an ngspice error in its run
dco_preset (benches/dco.py preset_run, from benches/model.py), and row settle got no value. The
error's text was not kept. The code of e077994 differs from that of 28fcc58, whose CI run passed,
only by a comment in analog/dco_tap.sp. Does the deck fail again, and if not, what else can stop it?

**Answer.** The deck does not fail. It finished in all thirteen runs, on both commits: two in
the bench and eleven alone. Every run had the same 1,493 time points (none rejected), and every
run but one had bit-identical waveforms; that one was run with other libm variants on purpose.
It does not depend on the comment. The bench around it can stop it, though. dco_preset and
dco_isf start side by side, and each of them rewrites the same file `dco_kit.sp` with no lock.
One deck's ngspice can read that file in the moment after the other thread has emptied it. It
then stops on
`Error: unknown subckt: xb_row_on3 d_row_on3 vddl 0 row_on3 invx2_asap7_75t_l_cdl`, and the
bench reports only `dco_preset: ngspice failed (Error)`. This was reproduced with the bench's
own code (below). The CI run's own error text is lost, so this is the cause found, not a proven
match. But it fits every known fact:
- the bench's message for it drops the error's text, and the CI record has none;
- the failure does not depend on the netlist;
- the failure is rare and came back in none of the reruns;
- it can hit dco_preset (or dco_isf) at tt and ss, in the spec or in any fault copy.

## Runs (this machine, 2026-12-22, ngspice 45, one thread a run, other work sharing the 8 cores)

**1. The bench on two scratch clones.** `git clone /work/main`, with commit e077994 or 28fcc58
checked out, `git apply tests/faults/tdc_stage_fins.patch`, `make all`, then
`signoff sim signoff/adpll.toml model --corner ss --out /tmp/rr_out_<commit> -j1`. The bench
starts up to five ngspice runs at once (three chains, the TDC's two runs, preset beside isf). To
keep at most two at once, ngspice came first on PATH through a wrapper that held one of two locks
and then exec'd ngspice. This changed the start times: dco_preset waited 2.5 s for a slot on
e077994, and dco_isf waited 8 s on 28fcc58. So these two runs could not meet the race of section 3.

| commit | wall | CPU s (user + sys) | dco_preset | settle |
|---|---|---|---|---|
| e077994 + patch | 3:42.6 | 377.3 + 2.0 | finished, 1,493 data rows | 0.67 us |
| 28fcc58 + patch | 3:39.7 | 359.5 + 1.9 | finished, 1,493 data rows | 0.67 us |

The two runs' values.csv and model.params are identical: preset (23, 105), code_delay 51.50 ps,
bw 9.31 / 11.14 MHz, peaking 1.43 dB, jitter 1.74 ps. Both dco_preset logs end
`No. of Data Rows : 1493` / `sim_done = 1` / `Note: Simulation executed from .control section`.
The two dco_preset.dat files have the same md5, c9cb8c2ce2eb...

**2. The deck alone.** Each run used a copy of the out folder's dco_preset.sp, header.spice,
cells.spice and dco_kit.sp, and SPICE_USERINIT_DIR set to the bench's start-up folder (as signoff
sets it). Runs were `ngspice -b dco_preset.sp`, two at once, CPU from `/usr/bin/time`.

- **The two commits' decks are the same, byte for byte.** The only differences are the out
  folder's path, and the path of the clone's signoff/wire.spice in the header (that file's text is
  the same). signoff drops comments when it builds $SIGNOFF_NETLIST. So cells.spice is identical
  on both commits, and the dco_tap comment never reaches ngspice.
- **The fault's patch cannot reach this deck.** The deck instantiates bias, dco and kit cells,
  and no TDC. It also ran in the spec phase of the same CI run, where bench model at ss produced
  its figures.

| run | what differs | CPU s | finished | rows | md5 of .dat |
|---|---|---|---|---|---|
| e077994 #1, #2 | - | 34.9, 32.5 | yes, yes | 1493 | c9cb8c2ce2eb |
| 28fcc58 #1, #2 | - | 36.7, 32.7 | yes, yes | 1493 | c9cb8c2ce2eb |
| cmt_e077994, cmt_28fcc58 | each commit's two dco_tap comment lines put back into cells.spice | 33.5, 33.8 | yes | 1493 | c9cb8c2ce2eb |
| env_bare | `env -i`, HOME=/nonexistent, TZ=Pacific/Auckland, LANG=C | 31.0 | yes | 1493 | c9cb8c2ce2eb |
| osdi_copy | bsimcmg.osdi loaded from a copy at another path | 32.5 | yes | 1493 | c9cb8c2ce2eb |
| alone | no other ngspice of these runs beside it | 33.3 | yes | 1493 | c9cb8c2ce2eb |
| rusage | `rusage all` after the transient | 36.2 | yes | 1493 | c9cb8c2ce2eb |
| libm_nofma | GLIBC_TUNABLES=glibc.cpu.hwcaps=-AVX2,-FMA,-FMA4 | 32.5 | yes | 1493 | 4fce0519c95b |

Apart from libm_nofma, all the logs are identical, line for line, to the bench's log. With the
comment lines put back, `listing expand` prints the same netlist for both comments. The first
op's node order and values are also the same, so a comment changes neither the parse nor the
order of the nodes.

The rusage run gives: 1,493 time points accepted, 0 rejected, 5,930 iterations, and 2,737
equations. The analysis took 36.2 s, of which 33.3 s was loading the devices. The step sits at
its 3 ps maximum almost all the way (4.41 ns), and it was never cut.

strace of a parse showed which files ngspice reads:
- spinit and its code models;
- the .spiceinit in SPICE_USERINIT_DIR (none in the working folder or in HOME is looked for);
- bsimcmg.osdi;
- `~/.ngspice_history` (absent);
- the deck and its includes.
No result depends on the environment, the time, the OSDI file's path or a neighbouring run.
Memory was not checked for uninitialised reads (no valgrind run); the repeated runs are
bit-identical.

One result does depend on the machine: the host CPU's libm path. On the deck, the tunable that
turns off glibc's FMA/AVX2 variants changed the op's dynamic gmin stepping: it printed other
singular-matrix notes, and the op differed in its sixth digit. The waveforms moved by up to
0.45 uA and 75 nV, on the same time points. This deck still finishes. A deck nearer its step
limit could take another path on a CI host whose CPU differs from this one.

**3. The error, and the race that makes it.**
- **An empty dco_kit.sp.** Under the same deck this gives ngspice exit code 1 and
  `Error: unknown subckt: xb_row_on3 d_row_on3 vddl 0 row_on3 invx2_asap7_75t_l_cdl` /
  `Simulation interrupted due to error!`. spicelib.check turns this into
  `dco_preset: ngspice failed (Error)`, because it prints the match of its pattern, not the line.
- **Where the race is in the code.**
  - model.py's dco_chain starts `dco.preset_run` and `dco_noise.measure` side by side.
  - Both first call `kitcells.write_cdl(..., SIGNOFF_DIR/dco_kit.sp)`, which is `Path.write_text`:
    open with truncation, then one write of 543 bytes.
  - Whichever ngspice starts first reads the file tens of milliseconds after its exec (76 ms
    under strace, which slows it).
  - If the other thread's truncation lands then, that ngspice reads an empty file.
  - The other thread releases Python's lock during the open and must take it back before it
    writes. With another Python thread busy (in the bench, the TDC's and the divider's chains run
    beside the DCO's), that wait is up to the 5 ms switch interval.
  - benches/tdc.py guards its own kit file against the same case with `_KIT_LOCK`.
    benches/dco.py and benches/dco_noise.py have no guard.
- **A scratch driver.** It was not kept, and it changes no file of the project. It used the
  bench's own modules from the e077994 clone, the bench's header and netlist, and the bench's
  preset (23, 105, 6.00676 GHz); its decks were checked equal to the bench's dco_preset.sp and
  dco_isf.sp. Each trial ran `model.in_parallel(preset_run, dco_noise.measure)` as dco_chain does,
  in a new folder. Each ngspice was killed 3 to 8 s in, after its parse. Both logs were then
  read for errors.

| trials | condition | dco_preset errors | dco_isf errors |
|---|---|---|---|
| 60 | as is | 0 | 0 |
| 60 | driver, its ngspice and one busy shell loop on one core | 0 | not judged (killed at 8 s before its op) |
| 60 | a third Python thread busy for the first 1 s of each trial | 2 | 0 |
| 120 | as above | 5 | 1 |
| 120 | as above, with kitcells.write_cdl writing a temporary file and renaming it over the target | 0 | 0 |

Each error was `Error: unknown subckt: xb_row_on3 ... invx2_asap7_75t_l_cdl`, and preset_run
raised `dco_preset: ngspice failed (Error)`. In every case the file left behind was the whole
543 bytes. At the rate of the unmended 120 (6 errors), 0 errors in 120 has a probability of
about 0.002.

## Cause

Run dco_preset and run dco_isf share one kit file, rewritten by both threads at their start with
no lock. A deck read while the other thread has the file emptied loses its kit cells. The
netlist, the corner, the solver and the comment play no part. No solver setting needs to change.

## Mend (applied on main: commit 3b249bc for the kit file, and the error text with this note)

- Write the kit file whole or not at all. `kitcells.write_cdl` would write a temporary file in
  the same folder and `os.replace` it onto the target, so a reader sees the old file or the new
  one. This one change covers every bench that writes a kit file. It was tested as above, and the
  file it writes is identical to today's. Giving each deck its own kit file (`dco_preset_kit.sp`,
  `dco_isf_kit.sp`), or writing dco_kit.sp once before dco_chain starts the two runs, would do
  the same.
- Make spicelib.check report the whole error line, and the line after it (ngspice's `in line
  no. ... from file ...`). It prints only its pattern's match today, so any ngspice `Error:`
  line reaches the report as `ngspice failed (Error)`, which fits the CI record keeping no
  error text.

## What a verdict should depend on: the netlist and the corner, nothing else

- No file that a running deck reads may be rewritten by a neighbouring thread or bench. Write a
  shared file before the runs start, or atomically. Otherwise each run gets files of its own.
- A failure message should carry ngspice's own error text (the deck's name, the line, and the
  time point of a "Timestep too small"), so that a run that is not reproduced can still be
  judged.
- The host CPU picks glibc's libm variants at run time, and this moves BSIM-CMG's results in
  their last digits (seen above, harmless on this deck). Fixing the variants for every ngspice run
  (GLIBC_TUNABLES in the benches' environment) would make a run's path the same on any CI
  machine. This has not been tried on a whole bench.
- The benches' time-outs are wall-clock (10 minutes for dco_preset, against its 31 to 37 CPU s
  here), so only a machine slowed about sixteenfold could make this one fire.
