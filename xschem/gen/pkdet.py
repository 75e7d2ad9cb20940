# Types out xschem/vco_pkdet.sch (the amplitude detector): python3 xschem/gen/pkdet.py xschem/vco_pkdet.sch
# Sizes are in P below; each device carries its reason, which the schematic shows beside it.
import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Sch
P = dict(
 wf=10, lf=0.26, ngf=4,          # followers
 wr=2.5, lr=0.26,                # replica = one follower finger
 wd=2.5, ld=0.26,                # bias diode = replica twin
 rb=28, rt=45.6, ri=4, rg=96,      # rppd lengths (w=0.5u)
 cc=11.5, ch=36, cb=18, ct=18,   # cmim sides
 wpm=2)
P.update(eval('dict(%s)' % ','.join(sys.argv[2:])))
s = Sch()
for i, (k, n) in enumerate([('iopin', 'VDD'), ('iopin', 'VSS'), ('ipin', 'outp'), ('ipin', 'outn'),
                           ('ipin', 'vbn'), ('ipin', 'ithr'), ('opin', 'vdet'), ('opin', 'vthr')]):
    s.port(k, -400, i * 30, n)
# bias generator row
s.text(0, -120, 'Bias node vb = V_GS(MD) + 10 uA * RB: the followers and the replica sit on it (RB, about 15 kohm, puts the replica source near 0.17 V and vdet, vthr near 0.38 V at tt, inside the comparator input range at ss_cold)')
s.mos('nmos', 'MB1', 0, 0, 'nb1', 'vbn', 'VSS', 'VSS', 1, 1, 1, '10 uA from vbn (unit of 1 um at 10 uA/um)')
s.mos('pmos', 'MB2', 0, 200, 'nb1', 'nb1', 'VDD', 'VDD', P['wpm'], 1, 1, 'diode of the 10 uA feed, L=1u for matching')
s.mos('pmos', 'MB3', 0, 400, 'vb', 'nb1', 'VDD', 'VDD', P['wpm'], 1, 1, 'copies 10 uA into vb; keeps V_SD > 0.3 V at 1.08 V')
s.res('RB', 0, 600, 'vb', 'nd', 0.5, P['rb'], 'about 15 kohm: lifts vb by 10 uA * R so the replica sinks keep V_DS near 0.17 V')
s.mos('nmos', 'MD', 0, 800, 'nd', 'nd', 'VSS', 'VSS', P['wd'], P['ld'], 1, 'twin of the replica finger: vb tracks the followers V_GS')
s.cap('CB', 0, 1000, 'vb', 'VSS', P['cb'], P['cb'], 'about 0.5 pF keeps vb quiet under the gate resistors')
# followers
s.text(700, -120, 'Followers: AC-coupled full-wave peak detector on the hold node vdet')
for j, (side, g) in enumerate([('outp', 'gp'), ('outn', 'gn')]):
    x = 700 + j * 700
    s.cap('CC' + side[-1].upper(), x, 0, side, g, P['cc'], P['cc'], 'about 0.2 pF, top plate on the tank, about 20x the follower gate: the tank sees 15.5 fF a side')
    s.res('RG' + side[-1].upper(), x, 200, 'vb', g, 0.5, P['rg'], 'about 50 kohm: gate bias from vb, corner 16 MHz, 58 kohm a side of loss at 1.2 GHz')
    s.mos('nmos', 'MF' + side[-1].upper(), x, 400, 'VDD', g, 'vdet', 'VSS', P['wf'], P['lf'], P['ngf'], 'weak inversion at 4.5 uA mean, about 30 uA at the peak; L=0.26u for matching')
s.mos('nmos', 'MSB', 700, 600, 'vdet', 'vbn', 'VSS', 'VSS', 1, 1, 1, 'bleed 10 uA: with CH, tau = CH*U_T/I near 6 ns (one-LSB step settles in about 21 ns)')
s.cap('CH', 700, 800, 'vdet', 'VSS', P['ch'], P['ch'], 'hold 2 pF: ripple 0.9 mV p-p at vdet (2.5 mV of amplitude)')
# replica
s.text(2100, -120, 'Replica: one follower finger at about 7 uA, some 6x the followers mean current density (not 1/7: its V_GS must exceed theirs by the rectification shortfall), its source lifted by ithr * RT to vthr. ithr flows INTO the ithr pin (bench source 10 uA), through RI and RT into the replica source, where MSR2 takes it back')
s.mos('nmos', 'MR', 2100, 0, 'VDD', 'vb', 'nrs', 'VSS', P['wr'], P['lr'], 1, 'one follower finger: 2.8 uA/um against 0.45 uA/um mean in MFP/MFN; ln(6) U_T cancels the shortfall')
s.mos('nmos', 'MSR1', 2100, 200, 'nrs', 'vbn', 'VSS', 'VSS', 1, 1, 1, 'replica sink unit, 10 uA nominal (about 7 uA at its 0.17 V of V_DS, net of ithr)')
s.mos('nmos', 'MSR2', 2100, 400, 'nrs', 'vbn', 'VSS', 'VSS', 1, 1, 1, 'takes back the 10 uA of ithr that flows in through RT')
s.res('RT', 2100, 600, 'vthr', 'nrs', 0.5, P['rt'], 'about 23.5 kohm: ithr * RT (about 0.22 V) sets the trip at 504 mV peak differential at tt in the macro (follower gain is 1/n, about 0.71; the positive peaks of the tank waveform stand 2 percent above half the differential swing, so 1.7 kohm more than the sine bench asked)')
s.res('RI', 2100, 800, 'ithr', 'vthr', 0.5, P['ri'], 'separates the ithr pin (bench current in) from the comparator input')
s.cap('CT', 2100, 1000, 'vthr', 'VSS', P['ct'], P['ct'], 'about 0.5 pF: filters vthr, like vdet on the other comparator input')
s.write(sys.argv[1], 'vco_pkdet: amplitude detector (followers, hold node, replica and threshold)')
