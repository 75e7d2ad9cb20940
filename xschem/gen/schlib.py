"""Types out a regular xschem leaf schematic: each device with lab_pins on its pin ends.
Used by idac.py and buf.py; the schematics they write say so in their title."""
import os
import sys
Z1, Z2 = 0.34, 0.38   # kit diffusion lengths (um), as in the kit's own area formula

def fmt(x):
    s = ('%.4f' % x).rstrip('0').rstrip('.')
    return s

def junc(w, ng):
    """Kit formula for as, ad (um^2) and ps, pd (um), w in um."""
    wf = w / ng
    if ng == 1 or ng % 2 == 1:
        a = wf * (Z1 + (ng - 1) / 2 * Z2)
        p = 2 * (wf * ((ng - 1) / 2 + 1) + Z1 + (ng - 1) / 2 * Z2)
        return a, a, p, p
    as_ = wf * (2 * Z1 + (ng - 2) / 2 * Z2)
    ad = wf * Z2 / 2 * ng
    ps = 2 * (wf * (2 + (ng - 2) / 2) + 2 * Z1 + (ng - 2) / 2 * Z2)
    pd = (wf + Z2) * ng
    return as_, ad, ps, pd

PINS = {
    'nmos': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
    'pmos': {'S': (20, -30), 'G': (-20, 0), 'D': (20, 30), 'B': (20, 0)},
    'cap': {'c0': (0, -30), 'c1': (0, 30)},
    'res': {'P': (0, -30), 'M': (0, 30)},
}

class Sch:
    def __init__(self):
        self.lines = []
        self.ports = []
    def text(self, s, x, y, size=0.2):
        s = s.replace('{', '(').replace('}', ')')
        self.lines.append('T {%s} %d %d 0 0 %s %s {}' % (s, x, y, size, size))
    def lab(self, net, x, y, right=False):
        rot = '2 0' if not right else '0 0'
        self.lines.append('C {lab_pin.sym} %d %d %s {name=l%d sig_type=std_logic lab=%s}' % (x, y, rot, len(self.lines), net))
    def port(self, kind, net, x, y):
        sym = {'in': 'ipin.sym', 'out': 'opin.sym', 'io': 'iopin.sym'}[kind]
        self.lines.append('C {%s} %d %d 0 0 {name=p%d lab=%s}' % (sym, x, y, len(self.ports) + 1, net))
        self.ports.append(net)
    def mos(self, typ, name, x, y, d, g, s, b, w, l, ng=1, note=''):
        a_s, a_d, p_s, p_d = junc(w, ng)
        model = 'sg13_lv_' + typ
        self.lines.append(
            'C {sg13g2_pr/%s.sym} %d %d 0 0 {name=%s l=%su w=%su ng=%d m=1 model=%s spiceprefix=X\n'
            'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"\n'
            'as=%sp ad=%sp ps=%su pd=%su}' % (model, x, y, name, fmt(l), fmt(w), ng, model,
                                            fmt(a_s), fmt(a_d), fmt(p_s), fmt(p_d)))
        nets = {'D': d, 'G': g, 'S': s, 'B': b}
        for pin, (px, py) in PINS[typ].items():
            self.lab(nets[pin], x + px, y + py, right=(pin != 'G'))
        if note:
            self.text('%s: %s' % (name, note), x + 60, y - 20)
    def cap(self, name, x, y, c0, c1, w, l, note=''):
        self.lines.append('C {sg13g2_pr/cap_cmim.sym} %d %d 0 0 {name=%s model=cap_cmim w=%su l=%su m=1 spiceprefix=X}'
                          % (x, y, name, fmt(w), fmt(l)))
        self.lab(c0, x, y - 30, right=True); self.lab(c1, x, y + 30, right=True)
        if note: self.text('%s: %s' % (name, note), x + 40, y - 10)
    def res(self, name, x, y, p, m, w, l, note=''):
        self.lines.append('C {sg13g2_pr/rppd.sym} %d %d 0 0 {name=%s w=%su l=%su model=rppd body=VSS spiceprefix=X b=0 m=1}'
                          % (x, y, name, fmt(w), fmt(l)))
        self.lab(p, x, y - 30, right=True); self.lab(m, x, y + 30, right=True)
        if note: self.text('%s: %s' % (name, note), x + 40, y - 10)
    def write(self, path, title):
        out = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        out.append('T {%s} 0 -400 0 0 0.4 0.4 {}' % title)
        out.append('T {Typed out by xschem/gen/%s: edit the script, then run it again.} 0 -350 0 0 0.25 0.25 {}'
                   % os.path.basename(sys.argv[0]))
        out += self.lines
        open(path, 'w').write('\n'.join(out) + '\n')
