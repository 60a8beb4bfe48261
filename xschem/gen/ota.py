#!/usr/bin/env python3
"""Generate hulrc_ota.sch from a device table."""
import math, sys, re

P = dict(wrt=2e-6, wrn=2e-6, wrp=1e-6, rbias=120e3, ksink=6.82, corehigh=1, wpair=160e-6, lpair=2e-6, rdeg=70e3, wsink=160e-6, lsink=6e-6,
         rsink=15e3, cint=73.3e-6, wcas=120e-6, ngc=8, lcas=3e-6, wpcas=32e-6, lpcas=2e-6, rpcasb=270e3,
         wload=48e-6, lload=3e-6, rload=45e3, rtail=28.5e3, ngt=16, ngl=6, wtail=341e-6, ltail=4e-6,
         rfppd=112e3, rfhigh=112e3, rpb=120e3, rbt=336e3, wbt=4.6e-6, wbp=16e-6, lbp=4e-6, wbn=4e-6, lbn=8e-6, wfol=1e-6, lfol=1e-6, krep=4)
for a in sys.argv[2:]:
    k, v = a.split('=')
    P[k] = float(v)
out = sys.argv[1]

def u(x):
    return f"{x*1e6:.4g}u"

def mos(kind, name, d, g, s, b, w, l, ng, note):
    wf = w / ng
    nsd = ng // 2 + 1
    ad = wf * 0.34e-6 * nsd
    pd = 2 * (wf + 0.34e-6) * nsd
    extra = f"ng={ng} ad={ad*1e12:.3g}p as={ad*1e12:.3g}p pd={pd*1e6:.3g}u ps={pd*1e6:.3g}u"
    return dict(kind=kind, name=name, pins=dict(d=d, g=g, s=s, b=b), w=w, l=l, extra=extra, note=note)

def res(model, name, p, m, r, w, note):
    sheet = {'rppd': 260.0, 'rhigh': 1360.0}[model]
    l = round(r / sheet * w * 1e7) / 1e7
    return dict(kind=model, name=name, pins=dict(P=p, M=m), w=w, l=l, note=note)

K = P['ksink']
CORE = 'rhigh' if P.get('corehigh', 0) else 'rppd'
dev = []
col = []

# bias core
col.append([
    res(CORE, 'RPB1', 'vdd', 'spb1', P['rpb'], 0.5e-6, 'rhigh for a flatter tail current'),
    mos('pmos', 'MPB1', 'pbias', 'pbias', 'spb1', 'vdd', 12.8e-6, 4e-6, 2, '1 uA unit'),
    mos('nmos', 'MNB2', 'pbias', 'nbias', 'snb2', 'vss', 16e-6, 4e-6, 2, '8x MNB1'),
    res('rppd', 'RB', 'snb2', 'vss', P['rbias'], 0.5e-6, 'sets 1 uA'),
])
col.append([
    res(CORE, 'RPB2', 'vdd', 'spb2', P['rpb'], 0.5e-6, ''),
    mos('pmos', 'MPB2', 'nbias', 'pbias', 'spb2', 'vdd', 12.8e-6, 4e-6, 2, ''),
    mos('nmos', 'MNB1', 'nbias', 'nbias', 'vss', 'vss', 2e-6, 4e-6, 1, ''),
])
col.append([
    mos('pmos', 'MS1', 'st', 'vss', 'vdd', 'vdd', 0.3e-6, 20e-6, 1, 'weak pull-up'),
    mos('nmos', 'MS2', 'st', 'nbias', 'vss', 'vss', 2e-6, 1e-6, 1, 'off when biased'),
    mos('nmos', 'MS3', 'pbias', 'st', 'vss', 'vss', 0.5e-6, 1e-6, 1, 'start-up kick'),
])
# replica branches
col.append([
    res('rppd', 'RPB3', 'vdd', 'spb3', 2*P['rpb']/P['krep'], 0.5e-6, f"{0.5*P['krep']:.3g} uA copy"),
    mos('pmos', 'MPB3', 'nsink', 'pbias', 'spb3', 'vdd', 6.4e-6*P['krep'], 4e-6, int(P['krep']), 'settles the sink gate in 1 us'),
    mos('nmos', 'MNS', 'nsink', 'nsink', 'sns', 'vss', P['wsink']/K/2*P['krep'], P['lsink'], int(P['krep']), f"1/{2*K/P['krep']:.3g} of sink"),
    res('rppd', 'RNS', 'sns', 'vss', 2*K*P['rsink']/P['krep'], 0.5e-6, ''),
])
col.append([
    res(CORE, 'RPB4', 'vdd', 'spb4', 2*P['rpb'], 0.5e-6, ''),
    mos('pmos', 'MPB4', 'fref', 'pbias', 'spb4', 'vdd', 6.4e-6, 4e-6, 1, ''),
    res('rppd', 'RF1', 'fref', 'fmid', 2*P['rfppd'], 0.5e-6, 'fold level 0.25 V'),
    res('rhigh', 'RF2', 'fmid', 'vss', 2*P['rfhigh'], 0.5e-6, 'rhigh keeps it flat over temperature'),
])
col.append([
    res('rppd', 'RPCB', 'vdd', 'spcb', 2*P['rpcasb'], 0.5e-6, 'drop gives MP1 its VSD at ss'),
    mos('pmos', 'MPCB', 'pcas', 'pcas', 'spcb', 'vdd', P['wpcas']/16, P['lpcas'], 1, '1/16 density of MPC'),
    mos('nmos', 'MNB3', 'pcas', 'nbias', 'vss', 'vss', 1e-6, 4e-6, 1, '0.5 uA'),
])
# tails, pair, sinks
col.append([
    res('rppd', 'RT1', 'vdd', 'st1', P['rtail'], P['wrt'], '6.8 uA, 0.19 V drop'),
    mos('pmos', 'MT1', 's1', 'pbias', 'st1', 'vdd', P['wtail'], P['ltail'], int(P['ngt']), 'low density leaves 0.19 V for RT'),
    mos('pmos', 'MI1', 'f1', 'inp', 's1', 's1', P['wpair'], P['lpair'], 16, 'large for 1/f and offset'),
    mos('nmos', 'MN1', 'f1', 'nsink', 'sn1', 'vss', P['wsink'], P['lsink'], 8, 'wide for headroom, area for offset'),
    res('rppd', 'RN1', 'sn1', 'vss', P['rsink'], P['wrn'], '0.13 V drop, most of the sink noise'),
])
col.append([
    res('rppd', 'RD', 's1', 's2', P['rdeg'], 1e-6, 'sets Gm 25 uS'),
])
col.append([
    res('rppd', 'RT2', 'vdd', 'st2', P['rtail'], P['wrt'], ''),
    mos('pmos', 'MT2', 's2', 'pbias', 'st2', 'vdd', P['wtail'], P['ltail'], int(P['ngt']), ''),
    mos('pmos', 'MI2', 'f2', 'inn', 's2', 's2', P['wpair'], P['lpair'], 16, ''),
    mos('nmos', 'MN2', 'f2', 'nsink', 'sn2', 'vss', P['wsink'], P['lsink'], 8, ''),
    res('rppd', 'RN2', 'sn2', 'vss', P['rsink'], P['wrn'], ''),
])
# output branch
col.append([
    res('rppd', 'RP1', 'vdd', 'sr1', P['rload'], P['wrp'], 'load degeneration'),
    mos('pmos', 'MP1', 'sp1', 'o1', 'sr1', 'vdd', P['wload'], P['lload'], int(P['ngl']), 'long for 1/f, keeps MPC1 saturated at ff'),
    mos('pmos', 'MPC1', 'o1', 'pcas', 'sp1', 'vdd', P['wpcas'], P['lpcas'], 2, ''),
    mos('nmos', 'MC1', 'o1', 'bo1', 'f1', 'vss', P['wcas'], P['lcas'], int(P['ngc']), 'boosted cascode, wide for VDS at ff'),
])
col.append([
    res('rppd', 'RP2', 'vdd', 'sr2', P['rload'], P['wrp'], ''),
    mos('pmos', 'MP2', 'sp2', 'o1', 'sr2', 'vdd', P['wload'], P['lload'], int(P['ngl']), ''),
    mos('pmos', 'MPC2', 'v_c', 'pcas', 'sp2', 'vdd', P['wpcas'], P['lpcas'], 2, ''),
    mos('nmos', 'MC2', 'v_c', 'bo2', 'f2', 'vss', P['wcas'], P['lcas'], int(P['ngc']), ''),
    dict(kind='cmim', name='CI', pins=dict(c0='v_c', c1='vss'), w=P['cint'], l=P['cint'], note='8.1 pF for Gm/C of 3e6'),
])
# boosters
for k in (1, 2):
    col.append([
        res('rppd', f'RBT{k}', 'vdd', f'sbt{k}', P['rbt'], 0.5e-6, '' if k == 2 else '0.36 uA'),
        mos('pmos', f'MBT{k}', f'tb{k}', 'pbias', f'sbt{k}', 'vdd', P['wbt'], 4e-6, 1, ''),
        mos('pmos', f'MB1{k}', f'bo{k}', f'f{k}', f'tb{k}', f'tb{k}', P['wbp'], P['lbp'], 2, '' if k == 2 else 'booster, long for 1/f'),
        mos('nmos', f'MB3{k}', f'bo{k}', f'bd{k}', 'vss', 'vss', P['wbn'], P['lbn'], 1, '' if k == 2 else 'long for gain'),
    ])
    col.append([
        mos('pmos', f'MB2{k}', f'bd{k}', 'fref', f'tb{k}', f'tb{k}', P['wbp'], P['lbp'], 2, ''),
        mos('nmos', f'MB4{k}', f'bd{k}', f'bd{k}', 'vss', 'vss', P['wbn'], P['lbn'], 1, ''),
    ])

# Sink precharge, drawn under the start-up devices. It is netlisted last so that
# the mismatch draws of the other devices keep their seeds.
late = [(2, 3, mos('nmos', 'MS4', 'vdd', 'st', 'nsink', 'vss', P['wfol'], P['lfol'], 1, 'lifts nsink before the tails fill f1 f2'))]

lines = ['v {xschem version=3.4.6 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
n = [0]
def lab(x, y, net, right):
    n[0] += 1
    lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{n[0]} lab={net}}}")

placed = [(i * 260, j * 140, d) for i, c in enumerate(col) for j, d in enumerate(c)]
placed += [(i * 260, j * 140, d) for i, j, d in late]
for x, y, d in placed:
    if d['kind'] in ('nmos', 'pmos'):
        sym = f"devices/{d['kind']}4.sym"
        model = f"sg13_lv_{d['kind']}"
        lines.append(f"C {{{sym}}} {x} {y} 0 0 {{name={d['name']} model={model} spiceprefix=X w={u(d['w'])} l={u(d['l'])} m=1 extra=\"{d['extra']}\"}}")
        pd = {'d': (20, -30), 'g': (-20, 0), 's': (20, 30), 'b': (20, 0)}
        if d['kind'] == 'pmos':
            pd['d'], pd['s'] = (20, 30), (20, -30)
        for pin, (dx, dy) in pd.items():
            lab(x + dx, y + dy, d['pins'][pin], dx > 0)
        tx = x + 60
    elif d['kind'] in ('rppd', 'rhigh'):
        lines.append(f"C {{sg13g2_pr/{d['kind']}.sym}} {x} {y} 0 0 {{name={d['name']} w={u(d['w'])} l={u(d['l'])} model={d['kind']} body=vss spiceprefix=X b=0 m=1}}")
        lab(x, y - 30, d['pins']['P'], True)
        lab(x, y + 30, d['pins']['M'], True)
        tx = x + 60
    else:
        lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={d['name']} model=cap_cmim w={u(d['w'])} l={u(d['l'])} m=1 spiceprefix=X}}")
        lab(x, y - 30, d['pins']['c0'], True)
        lab(x, y + 30, d['pins']['c1'], True)
        tx = x + 60
    if d['note']:
        lines.append(f"T {{{d['note']}}} {tx} {y - 10} 0 0 0.2 0.2 {{}}")

# ports
for i, (sym, netname) in enumerate([('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'inp'), ('ipin', 'inn'), ('opin', 'v_c')]):
    n[0] += 1
    lines.append(f"C {{devices/{sym}.sym}} -300 {-300 + 20*i} 0 0 {{name=p{n[0]} lab={netname}}}")
lines.append("T {bias and start-up at left, signal path in the middle, output branch and boosters at right} -300 -380 0 0 0.3 0.3 {}")
lines.append('T {generated by xschem/gen/ota.py, edit that file} -800 -700 0 0 0.2 0.2 {}')
open(out, 'w').write('\n'.join(lines) + '\n')
