# Types out xschem/vco_idac.sch (current DAC, fold, vbp diode, vbn): python3 xschem/gen/idac.py xschem/vco_idac.sch
import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schlib import Sch
P = dict(nr=10, lr=10.0, ncap=7, capw=70.0, wu=6.0, lu=0.5, wb=4.0, wf=320.0, ngf=32, wvp=2560.0, ngvp=256, lvp=2.0, lf=4.0, wsw=2.0, nbase=20, nfu=3, ngb=2)
for a in sys.argv[2:]:
    k, v = a.split('='); P[k] = type(P[k])(v)
s = Sch()
# ports in the block's order
for i, (k, n) in enumerate([('io','VDD'),('io','VSS'),('in','iref'),('in','en'),('in','d0'),('in','d1'),('in','d2'),('in','d3'),('in','d4'),('out','vbp'),('out','vbn')]):
    s.port(k, n, -400, -300 + 30 * i)
X0, Y0 = 0, 200
# ---- enable logic
s.text('Enable: enb from a two-transistor inverter; per-bit NAND(d_k, en) drives the PMOS switch of bit k (low = on).', X0, Y0 - 80, 0.3)
s.mos('pmos', 'MEP', X0, Y0, 'enb', 'en', 'VDD', 'VDD', 2, 0.13, note='W=2u L=0.13u: en inverter, drives 7 switch/TG gates in <1 ns')
s.mos('nmos', 'MEN', X0, Y0 + 100, 'enb', 'en', 'VSS', 'VSS', 1, 0.13, note='W=1u L=0.13u: en inverter pull-down')
for k in range(5):
    x = X0 + 600 + 500 * k
    s.mos('pmos', 'MNPA%d' % k, x, Y0, 'sw%d' % k, 'd%d' % k, 'VDD', 'VDD', 1, 0.13, note='NAND(d%d,en) pull-up' % k if k == 0 else '')
    s.mos('pmos', 'MNPB%d' % k, x + 200, Y0, 'sw%d' % k, 'en', 'VDD', 'VDD', 1, 0.13)
    s.mos('nmos', 'MNNA%d' % k, x, Y0 + 100, 'sw%d' % k, 'd%d' % k, 'x%d' % k, 'VSS', 1, 0.13, note='W=1u L=0.13u series pair' if k == 0 else '')
    s.mos('nmos', 'MNNB%d' % k, x, Y0 + 200, 'x%d' % k, 'en', 'VSS', 'VSS', 1, 0.13)
# ---- reference and vbn
Y1 = Y0 + 500
s.text('Reference: iref always flows in MREF (no supply current); vbn follows it through a transmission gate while en is high, and is pulled to VSS when en is low.', X0, Y1 - 80, 0.3)
s.mos('nmos', 'MREF', X0, Y1, 'iref', 'iref', 'VSS', 'VSS', 2, 1, note='W=2u L=1u: the shared 20 uA diode, 10 uA/um; every vbn mirror copies this density')
s.mos('nmos', 'MTN', X0 + 700, Y1, 'iref', 'en', 'vbn', 'VSS', 1, 0.13, note='W=1u L=0.13u: TG, carries no DC current')
s.mos('pmos', 'MTP', X0 + 700, Y1 + 100, 'vbn', 'enb', 'iref', 'VDD', 1, 0.13, note='W=1u L=0.13u: TG PMOS half, conducts at ss_cold where the NMOS half is weak')
s.mos('nmos', 'MVN', X0 + 1400, Y1, 'vbn', 'enb', 'VSS', 'VSS', 1, 0.13, note='W=1u L=0.13u: vbn to VSS when en is low')
# ---- DAC bias leg and filter
Y2 = Y1 + 400
s.text('DAC gate bias: a 20 uA leg (on also while en is low, so the filter stays charged) and a low-pass of about %.0f pF with a MOS resistor: at 100 kHz it removes the reference noise that the gain of 160 from iref to the top source would bring.' % (P['ncap'] * P['capw'] ** 2 * 1.5e-3), X0, Y2 - 80, 0.3)
s.mos('nmos', 'MBS', X0, Y2 + 100, 'vbpd', 'iref', 'VSS', 'VSS', 2, 1, note='W=2u L=1u: exact copy of MREF, 20 uA')
s.mos('pmos', 'MBP', X0, Y2, 'vbpd', 'vbpd', 'VDD', 'VDD', P['wb'], P['lu'], ng=P['ngb'], note='W=%gu L=%gu, 2 fingers of 2u: 20 uA at 5 uA/um (gm/Id about 6); a DAC unit of W=%gu then carries %.0f uA, 55 uA at the top source after its drop in V_SD' % (P['wb'], P['lu'], P['wu'], 20 * P['wu'] / P['wb']))
prev = 'vbpd'
for i in range(P['nr']):
    nxt = 'vbpf' if i == P['nr'] - 1 else 'rf%d' % (i + 1)
    s.mos('nmos', 'MR%d' % (i + 1), X0 + 700 + 250 * i, Y2, prev, 'VDD', nxt, 'VSS', 0.15, P['lr'],
          note=('W=0.15u L=%gu each, %d in series, gate at VDD (triode, Vds=0): about 0.7 Mohm each, 7 Mohm in all; with CF a pole near 0.5 kHz. It carries only the DAC gate leakage (about 1 nA, 5 mV of offset)' % (P['lr'], P['nr'])) if i == 0 else '')
    prev = nxt
for i in range(P['ncap']):
    s.cap('CF%d' % (i + 1), X0 + 700 + 250 * i, Y2 + 250, 'vbpf', 'VDD', P['capw'], P['capw'],
          note=('%gu x %gu each (%.1f pF), %d of them, referred to VDD so the DAC V_SG is held' % (P['capw'], P['capw'], P['capw'] ** 2 * 1.5e-3, P['ncap'])) if i == 0 else '')
# ---- DAC
Y3 = Y2 + 600
s.text('DAC: PMOS units W=%gu L=%gu at %.0f uA (gm/Id about 6, strong inversion); a unit is %d fingers, bit k has 2^k units, the base %d (I0 about 1.2 mA at the top: the tank R_p,eff is near 240 ohm at tt, so code 0 gives about 360 mV and the 504 mV threshold falls near code 9). Each drain goes through a PMOS switch to the fold. L is short to keep the gate leakage that flows through the filter resistor small.' % (P['wu'], P['lu'], 20 * P['wu'] / P['wb'], P['nfu'], P['nbase']), X0, Y3 - 80, 0.3)
s.mos('pmos', 'MUB', X0, Y3, 'ub', 'vbpf', 'VDD', 'VDD', P['wu'] * P['nbase'], P['lu'], ng=P['nbase'] * P['nfu'], note='%d units: base, on whenever en is high' % P['nbase'])
s.mos('pmos', 'MSB', X0, Y3 + 150, 'fold', 'enb', 'ub', 'VDD', P['wsw'] * P['nbase'], 0.13, ng=P['nbase'], note='switch: %gu per unit, L=0.13u, drop < 30 mV' % P['wsw'])
for k in range(5):
    x = X0 + 600 + 500 * k
    s.mos('pmos', 'MU%d' % k, x, Y3, 'u%d' % k, 'vbpf', 'VDD', 'VDD', P['wu'] * 2 ** k, P['lu'], ng=P['nfu'] * 2 ** k, note='%d unit(s)' % 2 ** k)
    s.mos('pmos', 'MS%d' % k, x, Y3 + 150, 'fold', 'sw%d' % k, 'u%d' % k, 'VDD', P['wsw'] * 2 ** k, 0.13, ng=2 ** k)
# ---- fold and vbp diode
Y4 = Y3 + 450
s.text('Fold 1:1 into the vbp diode; the top source in vco_core is two copies of MVP (ratio 2).', X0, Y4 - 80, 0.3)
s.mos('nmos', 'MF1', X0, Y4, 'fold', 'fold', 'VSS', 'VSS', P['wf'], P['lf'], ng=P['ngf'], note='W=%gu L=%gu: fold diode, strong inversion; L long for flicker at 100 kHz' % (P['wf'], P['lf']))
s.mos('nmos', 'MF2', X0 + 700, Y4, 'vbp', 'fold', 'VSS', 'VSS', P['wf'], P['lf'], ng=P['ngf'], note='same as MF1 (1:1)')
s.mos('pmos', 'MVP', X0 + 1400, Y4, 'vbp', 'vbp', 'VDD', 'VDD', P['wvp'], P['lvp'], ng=P['ngvp'], note='W=%gu L=%gu ng=%d: vbp diode, 1.6 mA at code 31 in weak inversion; a copy keeps 95%% of its current down to V_SD = 0.143 V; L=2u for flicker (26 pA/rtHz a copy at 100 kHz against 63 at L=0.5u). vco_core top source = two copies' % (P['wvp'], P['lvp'], P['ngvp']))
s.mos('pmos', 'MVU', X0 + 2100, Y4, 'vbp', 'en', 'VDD', 'VDD', 2, 0.13, note='W=2u L=0.13u: vbp to VDD when en is low (top source off)')
s.write(sys.argv[1], 'vco_idac: 5-bit PMOS current DAC, fold and vbp diode; vbn bias')
