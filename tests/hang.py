"""How long a test waits on a program before calling it hung. Only a hang reaches it: the longest
step a test runs as a program (a class of 30 graded on lab 2: 99 s with 8 jobs, reports/bench.md;
the gcd flow's detailed route: 315 s) takes minutes on a loaded 2-core machine, so an hour is more
than ten times any of them and no test's verdict depends on the machine's speed."""
HANG_S = 3600
