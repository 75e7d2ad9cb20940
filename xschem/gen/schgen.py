"""Types out an xschem leaf schematic from a device list, with each device's reason beside it.
Used by pkdet.py and cmp.py; the schematics they write say so in their title."""
import math
import os
import sys
HDR = "v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PINS = {  # symbol: {pin: (dx, dy)}
 'nmos': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
 'pmos': {'S': (20, -30), 'G': (-20, 0), 'D': (20, 30), 'B': (20, 0)},
 'cap': {'c0': (0, -30), 'c1': (0, 30)},
 'res': {'P': (0, -30), 'M': (0, 30)},
}
def junc(w, ng, ld=0.34):
    """Junction areas/perimeters (um units): n strips of width w/ng and length ld."""
    wf = w / ng
    ns = ng // 2 + 1 if ng % 2 == 0 else (ng + 1) // 2
    nd = ng // 2 if ng % 2 == 0 else (ng + 1) // 2
    f = lambda x: ('%.4g' % x)
    return (f(ns * wf * ld) + 'p', f(nd * wf * ld) + 'p',
            f(ns * 2 * (wf + ld)) + 'u', f(nd * 2 * (wf + ld)) + 'u')
class Sch:
    def __init__(s):
        s.lines = []; s.n = 0
    def lab(s, x, y, net, rot=0):
        s.n += 1
        s.lines.append('C {lab_pin.sym} %d %d %d 0 {name=l%d sig_type=std_logic lab=%s}' % (x, y, rot, s.n, net))
    def port(s, kind, x, y, net):
        s.n += 1
        s.lines.append('C {%s.sym} %d %d 0 0 {name=p%d lab=%s}' % (kind, x, y, s.n, net))
    def text(s, x, y, t):
        s.lines.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (t, x, y))
    def mos(s, typ, name, x, y, d, g, src, b, w, l, ng, why):
        a_s, a_d, p_s, p_d = junc(w, ng)
        model = 'sg13_lv_' + typ
        s.lines.append('C {sg13g2_pr/%s.sym} %d %d 0 0 {name=%s l=%gu w=%gu ng=%d m=1 model=%s spiceprefix=X\n'
            'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"\n'
            'as=%s ad=%s ps=%s pd=%s}' % (model, x, y, name, l, w, ng, model, a_s, a_d, p_s, p_d))
        nets = {'D': d, 'G': g, 'S': src, 'B': b}
        for p, (dx, dy) in PINS[typ].items():
            s.lab(x + dx, y + dy, nets[p], 2 if dx > 0 else 0)
        s.text(x + 40, y - 20, '%s W=%gu L=%gu ng=%d: %s' % (name, w, l, ng, why))
    def cap(s, name, x, y, a, b, w, l, why):
        s.lines.append('C {sg13g2_pr/cap_cmim.sym} %d %d 0 0 {name=%s model=cap_cmim w=%gu l=%gu m=1 spiceprefix=X}' % (x, y, name, w, l))
        s.lab(x, y - 30, a, 2); s.lab(x, y + 30, b, 2)
        s.text(x + 40, y - 20, '%s cmim %gu x %gu: %s' % (name, w, l, why))
    def res(s, name, x, y, a, b, w, l, why):
        s.lines.append('C {sg13g2_pr/rppd.sym} %d %d 0 0 {name=%s w=%gu l=%gu model=rppd body=VSS spiceprefix=X b=0 m=1}' % (x, y, name, w, l))
        s.lab(x, y - 30, a, 2); s.lab(x, y + 30, b, 2)
        s.text(x + 40, y - 20, '%s rppd %gu x %gu: %s' % (name, w, l, why))
    def write(s, path, title):
        with open(path, 'w') as f:
            f.write(HDR)
            f.write('T {%s} 0 -200 0 0 0.3 0.3 {}\n' % title)
            f.write('T {Typed out by xschem/gen/%s: edit the script, then run it again.} 0 -160 0 0 0.2 0.2 {}\n'
                    % os.path.basename(sys.argv[0]))
            f.write('\n'.join(s.lines) + '\n')
