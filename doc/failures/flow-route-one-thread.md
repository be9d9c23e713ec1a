# flow: detailed route ran on one thread under signoff

**Seen:** the first bench flow with detailed route's threads taken from nproc (`signoff run
signoff/adpll.toml --only =spec --items='flow_*'`, 2026-12-22): the router ran with NUM_CORES=1,
openroad at 100 % of one core, its first pass at 30 % after 2.9 minutes where the run on 4
threads had finished it in 4. The run was stopped there.

**Cause:** signoff starts a bench's command with OMP_NUM_THREADS=1, and GNU nproc reports
OMP_NUM_THREADS when it is set, so flow/run.sh read one core (nproc - 2, at least 1). Run by hand
(python3 benches/flow.py) the same script had read 8.

**Fix:** flow/run.sh counts the cores with `env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc`
(still bound by the process's CPU affinity), and says the router's thread count on stderr and in
flow.log (`step route, NUM_CORES=...`).
