# vx - gp on the thin-oxide pull-down during a short (design review W4)

Not attempted yet. Planned: print max(v(xdut.xana.xcore.xboost_vx, xdut.xana.xcore.xboost_gp))
on the short bench (the meas line was written, not run: the bench needs build/seq from
`make seq`), then size xcl for the edge current Cc dV/dt (about 1.9 pF x 1.8 V / 20 ns,
~0.17 mA, against a W 0.42 clamp), with a row of max 1.95 V. A wider clamp adds n+
junction on gp, whose leakage at 125 C the set current's junction replica (xk6) must
then follow.
