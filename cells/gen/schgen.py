"""Shared writer: device list -> xschem schematic (labels on pins, a reason note beside each device)."""
PIN = dict(nmos=dict(D=(20, -30), G=(-20, 0), S=(20, 30), B=(20, 0)),
           pmos=dict(S=(20, -30), G=(-20, 0), D=(20, 30), B=(20, 0)),
           res=dict(P=(0, -30), M=(0, 30)), cap=dict(c0=(0, -30), c1=(0, 30)))
SYM = dict(nmos='sg13g2_pr/sg13_lv_nmos.sym', pmos='sg13g2_pr/sg13_lv_pmos.sym',
           res='sg13g2_pr/rppd.sym', cap='sg13g2_pr/cap_cmim.sym')

def write(path, title, dev, ports, cols=4):
    L = ['v {xschem version=3.4.8RC file_version=1.3}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
    L.append(f'T {{{title}}} -400 -700 0 0 0.3 0.3 {{}}')
    nl = 0
    for i, (k, name, pins, at, note) in enumerate(dev):
        x = (i % cols) * 700
        y = (i // cols) * 300
        if k in ('nmos', 'pmos'):
            a = f"name={name} l={at['l']} w={at['w']} ng={at.get('ng', 1)} m=1 model=sg13_lv_{k} spiceprefix=X"
        elif k == 'res':
            a = f"name={name} w={at['w']} l={at['l']} model=rppd body=VSS spiceprefix=X b=0 m=1"
        else:
            a = f"name={name} model=cap_cmim w={at['w']} l={at['l']} m=1 spiceprefix=X"
        L.append(f'C {{{SYM[k]}}} {x} {y} 0 0 {{{a}}}')
        L.append(f'T {{{note}}} {x+60} {y-70} 0 0 0.15 0.15 {{}}')
        for p, net in pins.items():
            dx, dy = PIN[k][p]
            nl += 1
            L.append(f'C {{lab_pin.sym}} {x+dx} {y+dy} 0 {1 if dx >= 0 else 0} {{name=l{nl} lab={net}}}')
    for j, (s, n) in enumerate(ports):
        L.append(f'C {{{s}.sym}} -400 {-600 + 20*j} 0 0 {{name=p{j+1} lab={n}}}')
    open(path, 'w').write('\n'.join(L) + '\n')

def N(name, d, g, s, w, l, ng=1, note='', b='VSS'):
    return ('nmos', name, dict(D=d, G=g, S=s, B=b), dict(w=w, l=l, ng=ng), f'{name}: {note}')

def P(name, d, g, s, w, l, ng=1, note='', b='VDD'):
    return ('pmos', name, dict(S=s, G=g, D=d, B=b), dict(w=w, l=l, ng=ng), f'{name}: {note}')

def R(name, p, m, w, l, note=''):
    return ('res', name, dict(P=p, M=m), dict(w=w, l=l), f'{name}: {note}')

def C(name, top, bot, w, l, note=''):
    return ('cap', name, dict(c0=top, c1=bot), dict(w=w, l=l), f'{name}: {note}')
