#!/bin/bash
# flow/report.sh -- writes build/block/block.md (variant batik) or build/block/block_hd.md
# (variant hd; `make block` copies it to reports/) from the logs of the last flow/run.sh: ORFS metrics JSON
# (cell count, utilisation, routed wirelength), the sign-off logs (DRC, LVS,
# STA at each CI corner with the spec values it used, the spec check) and the step times (times.tsv of every run of the variant,
# e.g. build/block/signoff/batik and build/block/signoff/batik-2cpu).
#   flow/report.sh [batik|hd [SIGNOFF_DIR_NAME [OUT.md]]]
# The time table has one column per run of the same variant and netlist
# (build/block/signoff/VARIANT*, e.g. VARIANT-2cpu from BATIK_TAG=2cpu).
here=$(cd "$(dirname "$0")" && pwd); root=$(dirname "$here")
variant=${1:-batik}; sdir=${2:-$variant}
out=${3:-$root/build/block/block.md}
[ -n "$3" ] || [ "$variant" = batik ] || out=$root/build/block/block_$variant.md
mkdir -p "$(dirname "$out")"
python3 - "$root" "$variant" "$out" "$sdir" <<'PY'
import json, os, re, sys, glob
root, variant, out, sdir = sys.argv[1:5]
W = os.path.join(root, 'build/block')
P = 'sky130hd/batik_pcu/' + variant
S = os.path.join(W, 'signoff', sdir)
logs = os.path.join(W, 'logs', P); res = os.path.join(W, 'results', P)
def js(name):
    try: return json.load(open(os.path.join(logs, name)))
    except Exception: return {}
def rd(p):
    try: return open(p, errors='replace').read()
    except Exception: return ''
fin, rt = js('6_report.json'), js('5_2_route.json')
env = dict(l.split('\t', 1) for l in rd(os.path.join(S, 'run.env')).splitlines() if '\t' in l)
v = rd(os.path.join(res, '6_final.v'))
masters = {}
for m in re.finditer(r'^\s*(batik__\w+|sky130_fd_sc_hd__\w+)\s+\S+\s*\(', v, re.M):
    masters[m.group(1)] = masters.get(m.group(1), 0) + 1
batik = {k: n for k, n in masters.items() if k.startswith('batik__')}
fills = fin.get('finish__design__instance__count__class:fill_cell', 0)
L = []
L.append('# Block flow: batik_pcu (%s)' % ('hd-only smoke variant' if variant != 'batik' else
         'every batik row cell' if len(batik) == 21 else 'preview: %d of the 21 batik cells' % len(batik)))
L.append('')
L.append('Written by `flow/report.sh` from the logs of `flow/run.sh %s` at commit %s (%s, %s cores, CPUs %s, load %s). '
         'Netlist `%s`. Sources: ORFS metrics (`build/block/logs/%s/*.json`), sign-off logs in `build/block/signoff/%s/`.'
         % (variant, env.get('commit', 'not recorded'), env.get('date', '?'), env.get('cores', '?'), env.get('cpus', '?'), env.get('load', '?'),
            os.path.relpath(env.get('netlist', '?'), root), P, sdir))
L.append('')
L.append('| measure | value |'); L.append('|---|---|')
L.append('| cell instances (stdcell, incl. taps, excl. fill) | %s |' % fin.get('finish__design__instance__count', '?'))
L.append('| fill instances | %s |' % fills)
L.append('| batik instances | %d of %d cell types |' % (sum(batik.values()), len(batik)))
L.append('| sky130_fd_sc_hd instances in the netlist | %d |' % sum(n for k, n in masters.items() if not k.startswith('batik__')))
u = fin.get('finish__design__instance__utilization')
L.append('| utilisation (cell area / core area) | %s |' % ('%.1f %%' % (100*u) if u is not None else '?'))
L.append('| core / die area | %s / %s um^2 |' % (fin.get('finish__design__core__area', '?'), fin.get('finish__design__die__area', '?')))
L.append('| routed wirelength (detailed route) | %s um |' % rt.get('detailedroute__route__wirelength', '?'))
L.append('| router DRC errors after detailed route | %s |' % rt.get('detailedroute__route__drc_errors', '?'))
drc = rd(os.path.join(S, 'drc.log'))
for tool in ('magic', 'klayout'):
    m = re.search(r'^DRC %s (\d+)(.*)$' % tool, drc, re.M)
    L.append('| DRC %s | %s |' % ({'magic': 'Magic drc(full)', 'klayout': 'KLayout sky130A_mr.drc (feol, beol, offgrid)'}[tool],
             ('%s errors%s' % (m.group(1), (': ' + m.group(2).strip()) if m.group(2).strip() else '')) if m else 'not run'))
lvs = rd(os.path.join(S, 'lvs.log'))
m = re.search(r'^LVS batik_pcu (.*)$', lvs, re.M)
L.append('| LVS (Magic extraction vs write_verilog -include_pwr_gnd, netgen) | %s |' % (m.group(1)[:300] if m else 'not run'))
# STA at each CI corner (flow/sta.tcl logs: the corner, SPEF, period, derates, limits it used)
import subprocess
def spec(*k):
    try: return subprocess.run(['tclsh', os.path.join(root, 'spec/get.tcl')] + list(k), capture_output=True, text=True).stdout.strip()
    except Exception: return '?'
for C in spec('ci_corners').split():
    p = spec('corner', C, 'process')
    log = rd(os.path.join(S, 'sta_%s.log' % p))
    m = re.search(r'^STA %s (ok|FAIL) period (\S+) setup (\S+) hold (\S+) wns (\S+) tns (\S+) critical (\S+) slew (\d+) cap (\d+) fanout (\d+)(.*)$' % p, log, re.M)
    spef = re.search(r'^STA %s spef (\S+).*$' % p, log, re.M)
    der = re.search(r'^STA %s derate (.*)$' % p, log, re.M)
    if m:
        an = re.search(r'^STA %s check annotation \S+ (.*)$' % p, log, re.M)
        nd = re.search(r'; (\d+) nets with parasitics\)', spef.group(0) if spef else '')
        dl = ', '.join(re.findall(r'set_timing_derate (-\w+ [0-9.]+)', der.group(1))) if der else 'none found'
        if der and 'applied from spec' in der.group(1): dl = der.group(1).split(': ', 1)[-1]
        L.append('| STA %s (%s, SPEF `%s`, RC corner %s) | **%s**: worst setup slack %s ns, worst hold slack %s ns (WNS %s, TNS %s) at clock %s ns, derates %s%s; critical period %s ns; violations: max transition %s, max capacitance %s, max fanout %s%s; parasitics: %s nets from the SPEF, %s |' % (
            p, C, os.path.basename(spef.group(1)) if spef else 'none', spec('corner', C, 'rc'), m.group(1), m.group(3), m.group(4), m.group(5), m.group(6),
            m.group(2), dl, ' (applied from the spec)' if der and 'applied from spec' in der.group(1) else '',
            m.group(7), m.group(8), m.group(9), m.group(10), m.group(11),
            nd.group(1) if nd else '?', an.group(1) if an else 'annotation not checked'))
    else:
        L.append('| STA %s (%s) | not run |' % (p, C))
    for f, want in (('0.99', 'fail'), ('1.01', 'pass')):
        l2 = rd(os.path.join(S, 'sta_%s_%sx.log' % (p, f)))
        m2 = re.search(r'^STA %s (ok|FAIL) period (\S+) setup (\S+)' % p, l2, re.M)
        if m2:
            L.append('| STA %s at %sx the critical period (must %s) | %s at %s ns (worst setup slack %s ns) |' % (p, f, want, m2.group(1), m2.group(2), m2.group(3)))
sc = rd(os.path.join(S, 'spec_check.log'))
if sc:
    nok, nf = len(re.findall(r'^ok ', sc, re.M)), len(re.findall(r'^FAIL ', sc, re.M))
    L.append('| values used vs spec/batik.tcl (`flow/spec_check.tcl`) | %d as spec, %d not%s |' % (nok, nf,
             (': ' + ', '.join(re.findall(r'^FAIL (\S+):', sc, re.M))) if nf else ''))
L.append('')
# the spec values the STA runs used
L.append('Constraints (from `spec/batik.tcl`; each checked against the routed `6_final.sdc` and the SDC each STA run wrote, `flow/spec_check.tcl`): '
         'clock `%s` period %s ns, input/output delay %s / %s ns, input transition %s ns on every input, output load %s pF, '
         'derates late %s / early %s (cell and net delays), design limits max transition %s ns, max capacitance %s pF, max fanout %s; '
         'RC corners: %s (OpenRCX, the kit\'s rules in `libs.tech/openlane/`); router seed (OR_SEED) %s.' % (
         spec('sdc', 'clock_port'), spec('sdc', 'clock_period'), spec('sdc', 'input_delay'), spec('sdc', 'output_delay'),
         spec('sdc', 'input_transition'), spec('sdc', 'output_load'), spec('derate', 'late'), spec('derate', 'early'),
         spec('limits', 'max_transition'), spec('limits', 'max_capacitance'), spec('limits', 'max_fanout'),
         ', '.join('%s on %s (`%s`)' % (C, spec('corner', C, 'rc'), spec('rc', spec('corner', C, 'rc'))) for C in spec('ci_corners').split()),
         spec('seeds', 'orfs')))
if sc:
    L.append('')
    L.append('Spec check:')
    L.append('')
    for l in sc.splitlines():
        if l.startswith(('ok ', 'FAIL ')): L.append('    ' + l)
L.append('')
if batik:
    L.append('Batik instances in the routed netlist: ' + ', '.join('%s %d' % (k[7:], n) for k, n in sorted(batik.items())) + '.')
    L.append('')
# step times of every run of this variant
runs = [S] + sorted(x for x in glob.glob(os.path.join(W, 'signoff', variant)) + glob.glob(os.path.join(W, 'signoff', variant + '-*'))
                   if x != S and not x.endswith('-planted'))
cols = []
for r in runs:
    t = [l.split('\t') for l in rd(os.path.join(r, 'times.tsv')).splitlines() if l.count('\t') >= 3]
    e = dict(l.split('\t', 1) for l in rd(os.path.join(r, 'run.env')).splitlines() if '\t' in l)
    if e.get('netlist') != env.get('netlist'): continue
    if t: cols.append(('%s cores, CPUs %s' % (e.get('cores', '?'), e.get('cpus', '?')), t))
if cols:
    L.append('## Run time of each step (wall clock, seconds)'); L.append('')
    L.append('| step | ' + ' | '.join(c[0] for c in cols) + ' |')
    L.append('|---|' + '---|' * len(cols))
    names = [s[0] for s in cols[0][1]]
    for n in names:
        row = []
        for c in cols:
            d = {s[0]: s for s in c[1]}
            row.append('%s%s' % (d[n][2], '' if d[n][1] == 'ok' else ' FAIL') if n in d else '-')
        L.append('| %s | %s |' % (n, ' | '.join(row)))
    L.append('| **total** (orfs_total + sign-off) | ' + ' | '.join('%.1f' % sum(float(s[2]) for s in c[1] if s[3] != 'from ORFS logs') for c in cols) + ' |')
    L.append('')
    L.append('synth ... finish: sums of the ORFS sub-steps\' `Elapsed time`; orfs_total: wall clock of the one `make` run (includes Makefile overhead).')
    L.append('')
# ORFS sub-steps of this run (times_orfs.tsv, from each log's "Elapsed time")
sub = [l.split('\t') for l in rd(os.path.join(S, 'times_orfs.tsv')).splitlines() if '\t' in l]
if sub:
    L.append('ORFS sub-steps of this run (from each log\'s `Elapsed time`, s): ' +
             ', '.join('%s %s' % (n, t) for n, t in sub) + '.')
    L.append('')
open(out, 'w').write('\n'.join(L))
print('REPORT %s' % os.path.relpath(out, root))
PY
