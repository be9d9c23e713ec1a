# flow: synthesis stood still for 10 minutes in ABC

**Seen:** in one clean-clone CI run (2026-12-22) the flow's synthesis stopped in ABC for 10
minutes: yosys-abc sat in readline waiting for a command while yosys waited for its reply, and
neither used CPU. Eight other runs of the same synthesis went through in about a minute. The
flow ran as one make call with no bound of its own, so only the bench's time-out could end it.

**Cause:** not found. Yosys keeps ABC processes and talks to them through pipes, sending each
script as a command and reading ABC's prompt back; public reports describe hangs of this kind
(the Yosys pull request "Only reuse ABC processes if we're using yosys-abc and it was built with
ENABLE_READLINE", and the flow scripts' issue "yosys-abc deadlocks on Ubuntu 24.04 when invoked
via pipe", traced there to a readline key binding in the user's own settings; CI runs with an
empty HOME). A synthesis of a small multiplier with TMPDIR paths of 60 to 1,034 characters went
through each time here (2026-12-22), so the run folder's long TMPDIR is not shown to cause it.

**Fix:** flow/run.sh runs the flow one make target at a time (synth, floorplan, place, cts,
grt, route, the final report), each under flow/bounded_step.py. A step is hung when its whole
process tree has used no CPU time and started or ended no process for 180 s while it has not
finished (a blocked tree uses none; a slow machine still gives a live one CPU every second), or,
as a last resort, when it has run about ten times its time here. A hung step is killed, every
file it added to the run folder is removed so that the retry starts from the previous step's
results, and it runs once more; this is said in the flow's log, on the bench's stderr and in
bench flow's figure flow_retries. A second hang fails the bench. tests/test_flow_hang.py runs a
step that sleeps forever (found hung, its partial file removed, retried once, then failed), one
that hangs once and then works, one that spins past its wall-time bound, and one that works (run
once). On the real synthesis, with its yosys-abc stopped by SIGSTOP 20 s in to stand for the
hang (`flow/run.sh RUN synth floorplan`, 2026-12-22, commit 5bcf0a8): the step was found hung 3.4
minutes after its start, killed and run once more, and the retry and the floorplan went through
(5.0 minutes wall in all; flow.log and stderr said so, retries.txt named synth). The hang itself
has not been met again.

**Seen again, and the cause.** In the clean-clone CI runs of commits 02394d4 and 977e50f
(2026-12-23) synthesis hung in ABC on every try (two, then three), each at "4.6.1. Extracting
gate netlist of module `\adpll_ctrl'"; those runs were started with TERM=dumb. `signoff sim
signoff/adpll.toml flow` from an empty environment hung the same way with TERM=dumb (its
yosys-abc in pselect on its stdin, readline waiting for a command, while yosys read its stdout,
waiting for the prompt) and with TERM unset, and went through with TERM=xterm (one run
each, 2026-12-23); flow/run.sh with TERM=dumb outside signoff went through (four runs), so the
terminal type decides it only together with what signoff's start gives (its stdin from /dev/null,
a process group of its own). **Fix:** flow/run.sh exports TERM=xterm for the flow's tools. The
bounded steps stay: a step hung for another cause is still retried once and then fails.
