# Types out xschem/vco_buf.sch (CML LO buffer): python3 xschem/gen/buf.py xschem/vco_buf.sch
import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schlib import Sch
P = dict(wp=30.0, ngp=6, lrl=2.3, wrl=2.0, cc=11.5, rb=96.0, wrep=0.8, rs=24.0, wt=150.0, ngt=75)
for a in sys.argv[2:]:
    k, v = a.split('='); P[k] = type(P[k])(v)
s = Sch()
for i, (k, n) in enumerate([('io','VDD'),('io','VSS'),('in','inp'),('in','inn'),('in','vbn'),('out','lop'),('out','lon')]):
    s.port(k, n, -400, -300 + 30 * i)
X0, Y0 = 0, 200
s.text('CML LO buffer: AC-coupled from the tank, gates biased from vb (about 0.75 V), tail 1.5 mA mirrored from vbn.', X0, Y0 - 120, 0.3)
# loads
s.res('RLP', X0, Y0, 'VDD', 'lop', P['wrl'], P['lrl'], note='rppd W=%gu L=%gu: about 300 ohm; 0.75 mA gives 225 mV per side, 450 mV peak differential at full switching' % (P['wrl'], P['lrl']))
s.res('RLN', X0 + 400, Y0, 'VDD', 'lon', P['wrl'], P['lrl'], note='same as RLP')
# pair
s.mos('nmos', 'MP', X0, Y0 + 200, 'lon', 'gp', 'tail', 'VSS', P['wp'], 0.13, ng=P['ngp'], note='W=%gu L=0.13u: pair, 25 uA/um at 0.75 mA (gm/Id about 9); switches fully at about 0.28 V differential' % P['wp'])
s.mos('nmos', 'MN', X0 + 400, Y0 + 200, 'lop', 'gn', 'tail', 'VSS', P['wp'], 0.13, ng=P['ngp'], note='same as MP')
s.mos('nmos', 'MT', X0 + 200, Y0 + 400, 'tail', 'vbn', 'VSS', 'VSS', P['wt'], 1, ng=P['ngt'], note='W=%gu L=1u ng=%d: %d unit fingers of the 2u/1u vbn diode, 1.5 mA' % (P['wt'], P['ngt'], P['ngt']))
# coupling and gate bias
Y1 = Y0 + 650
s.cap('CCP', X0, Y1, 'inp', 'gp', P['cc'], P['cc'], note='%gu x %gu, about %.0f fF: in series with the pair gate (about 60 fF) it loads outp with under 60 fF and passes about 3/4 of the swing' % (P['cc'], P['cc'], P['cc'] ** 2 * 1.5))
s.cap('CCN', X0 + 400, Y1, 'inn', 'gn', P['cc'], P['cc'], note='same as CCP')
s.res('RBP', X0, Y1 + 200, 'vb', 'gp', 0.5, P['rb'], note='rppd W=0.5u L=%gu: about 50 kohm gate bias from vb; high-pass near 15 MHz' % P['rb'])
s.res('RBN', X0 + 400, Y1 + 200, 'vb', 'gn', 0.5, P['rb'], note='same as RBP')
# bias node vb = V_GS of a pair replica at the pair's density + 20 uA in RS
Y2 = Y1 + 500
s.text('vb: a replica of the pair at its current density plus 20 uA in RS, so the tail keeps about 0.25 V of V_DS at every corner.', X0, Y2 - 80, 0.3)
s.mos('nmos', 'MBS', X0, Y2 + 200, 'pb', 'vbn', 'VSS', 'VSS', 2, 1, note='W=2u L=1u: copy of the vbn diode, 20 uA')
s.mos('pmos', 'MBD', X0, Y2, 'pb', 'pb', 'VDD', 'VDD', 8, 1, ng=2, note='W=8u L=1u: PMOS diode, 2.5 uA/um keeps V_SD,sat near 0.2 V')
s.mos('pmos', 'MBM', X0 + 400, Y2, 'vb', 'pb', 'VDD', 'VDD', 8, 1, ng=2, note='same as MBD: 20 uA into the replica')
s.mos('nmos', 'MREP', X0 + 400, Y2 + 200, 'vb', 'vb', 'rs', 'VSS', P['wrep'], 0.13, note='W=%gu L=0.13u: pair replica, 25 uA/um like the pair' % P['wrep'])
s.res('RS', X0 + 420, Y2 + 330, 'rs', 'VSS', 0.5, P['rs'], note='rppd W=0.5u L=%gu: about 12.5 kohm, 0.25 V at 20 uA: the tail V_DS' % P['rs'])
s.write(sys.argv[1], 'vco_buf: CML LO buffer, AC-coupled, rppd loads, tail from vbn')
