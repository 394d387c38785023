# The project's review table

The design review of the plan (one round, before any circuit) found the faults below; each names
the run that must show it fixed. This table gives, for each, what the circuit does about it, the
run, and the figure that run gave. A figure names its bench and the corner or points; "CI run"
means the `signoff run` of `.ci/run`, whose reports are in build/signoff/tomestore/ (not
committed); other runs are `signoff sim` runs of the same benches.

REVIEW_TABLE
