#!/usr/bin/env python3
"""DQS delay line path matching"""
import re
import sys
from collections import defaultdict

# Sum each net's extracted wiring capacitance (to ground and to other nets)
path = sys.argv[1] if len(sys.argv) > 1 else 'build/extracted/dqs_dly.spice'
cap = defaultdict(float)
for line in open(path):
    f = line.split()
    if f and f[0].upper().startswith('C') and len(f) >= 4:
        v = float(f[3])
        cap[f[1]] += v
        cap[f[2]] += v


def pair(name):
    """The matching net of the other path, or None."""
    if name.startswith('xpt_'):
        return 'xpc_' + name[4:]
    return {'dqs': 'dqsb', 'dqs_d': 'dqs_db'}.get(name)


# Compare the two paths net by net, the chain's nodes first
chain = re.compile(r'^(dqs|xpt_o\d+|xpt_xc\d+_m|xpt_oend)$')
rows = []
for n in sorted(cap):
    m = pair(n)
    if m is None:
        continue
    rows.append((bool(chain.match(n)), n, m, cap[n] * 1e18, cap.get(m, 0.0) * 1e18))
print('dqs_dly_match: %s' % path)
print('%-16s %-16s %10s %10s %8s' % ('net', 'other path', 'aF', 'aF', 'diff aF'))
for kind in (True, False):
    worst = max((abs(a - b), n) for c, n, _, a, b in rows if c == kind) if rows else (0, '')
    for c, n, m, a, b in rows:
        if c == kind:
            print('%-16s %-16s %10.1f %10.1f %8.1f' % (n, m, a, b, a - b))
    print('largest difference on %s nodes: %.1f aF (%s)' % ('chain' if kind else 'other', worst[0], worst[1]))
