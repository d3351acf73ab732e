"""Type out a flat xschem leaf schematic from a device list."""

FET_PARAMS = ('nf=1 mult=1 '
              'ad="\'int((nf+1)/2) * W/nf * 0.29\'" '
              'pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
              'as="\'int((nf+2)/2) * W/nf * 0.29\'" '
              'ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
              'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')


def fmt(v):
    s = ('%.3f' % v).rstrip('0').rstrip('.')
    return s


class Sheet:
    def __init__(self, title):
        self.title = title
        self.lines = []
        self.label = 0
        self.pins = []
        self.devices = []   # (kind, dict)
        self.groups = []    # list of (heading, [device dicts])

    def group(self, heading):
        self.groups.append((heading, []))

    def _add(self, dev):
        self.groups[-1][1].append(dev)

    def nfet(self, name, d, g, s, b, w, l, note, model='nfet_01v8'):
        self._add(dict(kind='n', name=name, d=d, g=g, s=s, b=b, w=w, l=l,
                       note=note, model=model))

    def pfet(self, name, d, g, s, b, w, l, note, model='pfet_01v8'):
        self._add(dict(kind='p', name=name, d=d, g=g, s=s, b=b, w=w, l=l,
                       note=note, model=model))

    def mim(self, name, top, bot, w, l, note):
        self._add(dict(kind='c', name=name, top=top, bot=bot, w=w, l=l,
                       note=note))

    def wire_cap(self, name, net, value):
        self._add(dict(kind='w', name=name, net=net, value=value))

    def inv(self, name, a, y, wn, wp, note, ln=0.15, lp=0.15,
            vdd='vdd', vss='vss'):
        self.nfet('MN' + name, y, a, vss, 'vss', wn, ln, note)
        self.pfet('MP' + name, y, a, vdd, 'vdd', wp, lp, note)

    def nor2(self, name, a, b, y, wn, wp, note):
        mid = y + '_' + name.lower()
        self.nfet('MN' + name + 'A', y, a, 'vss', 'vss', wn, 0.15, 'parallel pull-down')
        self.nfet('MN' + name + 'B', y, b, 'vss', 'vss', wn, 0.15, 'parallel pull-down')
        self.pfet('MP' + name + 'A', mid, a, 'vdd', 'vdd', wp, 0.15, note)
        self.pfet('MP' + name + 'B', y, b, mid, 'vdd', wp, 0.15, note)

    def nand2(self, name, a, b, y, wn, wp, note):
        mid = y + '_' + name.lower()
        self.nfet('MN' + name + 'A', y, a, mid, 'vss', wn, 0.15, note)
        self.nfet('MN' + name + 'B', mid, b, 'vss', 'vss', wn, 0.15, note)
        self.pfet('MP' + name + 'A', y, a, 'vdd', 'vdd', wp, 0.15, 'parallel pull-up')
        self.pfet('MP' + name + 'B', y, b, 'vdd', 'vdd', wp, 0.15, 'parallel pull-up')

    # drawing
    def lab(self, x, y, net, right):
        self.label += 1
        flip = 1 if right else 0
        self.lines.append('C {lab_pin.sym} %d %d 0 %d {name=l%d sig_type=std_logic lab=%s}'
                          % (x, y, flip, self.label, net))

    def text(self, s, x, y, size=0.2):
        self.lines.append('T {%s} %d %d 0 0 %s %s {}' % (s, x, y, size, size))

    def render(self, ports):
        out = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {}',
               'V {}', 'S {}', 'E {}']
        self.lines = []
        self.text(self.title, 0, -200, 0.6)
        # ports, in order
        for i, (kind, net) in enumerate(ports):
            self.lines.append('C {%s.sym} %d %d 0 0 {name=p%d lab=%s}'
                              % (kind, 0, i * 30, i + 1, net))
        y0 = 0
        x0 = 400
        for heading, devs in self.groups:
            self.text(heading, x0, y0 - 90, 0.35)
            x = x0 + 60
            y = y0
            for dev in devs:
                self.draw(dev, x, y)
                x += 420
                if x > x0 + 60 + 420 * 5:
                    x = x0 + 60
                    y += 260
            y0 = y + 380
        return '\n'.join(out + self.lines) + '\n'

    def draw(self, dev, x, y):
        k = dev['kind']
        if k in 'np':
            sym = 'sky130_fd_pr/%s.sym' % dev['model']
            self.lines.append(
                'C {%s} %d %d 0 0 {name=%s L=%s W=%s %s model=%s spiceprefix=X}'
                % (sym, x, y, dev['name'], fmt(dev['l']), fmt(dev['w']),
                   FET_PARAMS, dev['model']))
            if k == 'n':
                self.lab(x + 20, y - 30, dev['d'], True)
                self.lab(x + 20, y + 30, dev['s'], True)
            else:
                self.lab(x + 20, y + 30, dev['d'], True)
                self.lab(x + 20, y - 30, dev['s'], True)
            self.lab(x - 20, y, dev['g'], False)
            self.lab(x + 20, y, dev['b'], True)
            self.text(dev['note'], x - 60, y + 50)
        elif k == 'c':
            self.lines.append(
                'C {sky130_fd_pr/cap_mim_m3_1.sym} %d %d 0 0 {name=%s model=cap_mim_m3_1 W=%s L=%s MF=1 spiceprefix=X}'
                % (x, y, dev['name'], fmt(dev['w']), fmt(dev['l'])))
            self.lab(x, y - 30, dev['top'], True)
            self.lab(x, y + 30, dev['bot'], True)
            self.text(dev['note'], x - 60, y + 50)
        elif k == 'w':
            self.lines.append('C {capa.sym} %d %d 0 0 {name=%s m=1 value=%s footprint=1206 device="ceramic capacitor"}'
                              % (x, y, dev['name'], dev['value']))
            self.lab(x, y - 30, dev['net'], True)
            self.lab(x, y + 30, 'vss', True)
            self.text('wire load estimate', x - 60, y + 50)
