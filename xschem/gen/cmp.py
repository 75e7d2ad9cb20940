# Types out xschem/vco_cmp.sch (the 5T OTA comparator): python3 xschem/gen/cmp.py xschem/vco_cmp.sch
# Sizes are in P below; each device carries its reason, which the schematic shows beside it.
import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Sch
P = dict(nt=3, bin='VDD', wp=4, win=40, ngin=8, lin=3, wl=3, ll=8)
P.update(eval('dict(%s)' % ','.join(sys.argv[2:])))
s = Sch()
for i, (k, n) in enumerate([('iopin', 'VDD'), ('iopin', 'VSS'), ('ipin', 'inp'), ('ipin', 'inn'),
                           ('ipin', 'vbn'), ('opin', 'out')]):
    s.port(k, -400, i * 30, n)
s.text(0, -120, 'Tail bias made here from vbn: 10 uA NMOS unit into a PMOS diode, mirrored 1:3 into the tail (30 uA)')
s.mos('nmos', 'MB1', 0, 0, 'pb', 'vbn', 'VSS', 'VSS', 1, 1, 1, '10 uA from vbn (unit of 1 um at 10 uA/um)')
s.mos('pmos', 'MB2', 0, 200, 'pb', 'pb', 'VDD', 'VDD', P['wp'], 1, 1, 'PMOS diode: moderate inversion, V_SD,sat near 0.1 V for the tail')
s.mos('pmos', 'MT', 0, 400, 'tail', 'pb', 'VDD', 'VDD', P['wp'] * P['nt'], 1, P['nt'], 'tail 30 uA (3 fingers of the diode): V_SD about 0.11 V at ss_cold with inputs at 0.38 V')
s.text(700, -120, '5T OTA: PMOS pair on an NMOS mirror; out rises when inp > inn. The pair n-well sits on VDD: its higher V_SG gives the pair more V_SD (lower gds) at the inverter trip point')
s.mos('pmos', 'M1', 700, 0, 'x', 'inp', 'tail', P['bin'], P['win'], P['lin'], P['ngin'], 'input inp, gm/Id near 10 at 15 uA; L=3u for output resistance, 120 um2 for matching')
s.mos('pmos', 'M2', 1400, 0, 'out', 'inn', 'tail', P['bin'], P['win'], P['lin'], P['ngin'], 'input inn, twin of M1')
s.mos('nmos', 'M3', 700, 300, 'x', 'x', 'VSS', 'VSS', P['wl'], P['ll'], 1, 'load diode: V_GS near 0.67 V at 15 uA puts the balanced out next to the sg13g2_inv_1 trip point (0.61 V at 1.2 V)')
s.mos('nmos', 'M4', 1400, 300, 'out', 'x', 'VSS', 'VSS', P['wl'], P['ll'], 1, 'load mirror, L=8u for output resistance (gain 36 dB at tt)')
s.write(sys.argv[1], 'vco_cmp: 5T OTA comparator between the detector (inn = vdet) and the threshold (inp = vthr)')
