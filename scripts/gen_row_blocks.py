#!/usr/bin/env python3
"""Type out cells/row_decoder.spice."""
import math
def dev(name, kind, d, g, s, b, w, l, why):
    nf = max(1, math.ceil(w / 6.0)) if w > 6 else 1
    if nf == 1:
        a = 0.29 * w; p = 2 * (w + 0.29)
    else:
        wf = w / nf
        a = 0.29 * w
        p = (nf // 2 + 1) * 2 * (wf + 0.58) if nf > 1 else 2 * (w + 0.29)
    t = 'sky130_fd_pr__nfet_01v8' if kind == 'n' else 'sky130_fd_pr__pfet_01v8'
    fmt = lambda x: ('%.4f' % x).rstrip('0').rstrip('.')
    return f"X{name} {d} {g} {s} {b} {t} w={fmt(w)} l={fmt(l)} ad={fmt(a)} as={fmt(a)} pd={fmt(p)} ps={fmt(p)} $ {why}"

class Net:
    def __init__(s, vdd='vddp', vss='vss'):
        s.lines = []; s.vdd = vdd; s.vss = vss
    def c(s, text): s.lines.append('* ' + text)
    def blank(s): s.lines.append('')
    def n(s, name, d, g, src, w, l=0.15, why=''):
        s.lines.append(dev(name, 'n', d, g, src, s.vss, w, l, why))
    def p(s, name, d, g, src, w, l=0.15, why=''):
        s.lines.append(dev(name, 'p', d, g, src, s.vdd, w, l, why))
    def inv(s, name, a, y, wn, wp, why='', l=0.15):
        s.p(name + 'P', y, a, s.vdd, wp, l, why)
        s.n(name + 'N', y, a, s.vss, wn, l, why)
    def nand2(s, name, a, b, y, wn, wp, why=''):
        # a is the late input, placed next to the output
        s.p(name + 'PA', y, a, s.vdd, wp, why=why)
        s.p(name + 'PB', y, b, s.vdd, wp, why=why)
        s.n(name + 'NA', y, a, name.lower() + '_x', wn, why=why)
        s.n(name + 'NB', name.lower() + '_x', b, s.vss, wn, why=why)
    def nor2(s, name, a, b, y, wn, wp, why=''):
        s.p(name + 'PB', name.lower() + '_x', b, s.vdd, wp, why=why)
        s.p(name + 'PA', y, a, name.lower() + '_x', wp, why=why)
        s.n(name + 'NA', y, a, s.vss, wn, why=why)
        s.n(name + 'NB', y, b, s.vss, wn, why=why)
    def tg(s, name, x, y, gn, gp, wn, wp, why=''):
        s.n(name + 'N', y, gn, x, wn, why=why)
        s.p(name + 'P', y, gp, x, wp, why=why)

# ---------------- row_driver ----------------
def row_decoder():
    t = Net()
    L = t.lines
    ports = ['clk', 'addr0', 'addr1', 'addr2', 'addr3', 'we', 'busy',
             'trim_addr0', 'trim_addr1', 'trim_addr2', 'trim_addr3', 'trim_we'] + \
            ['sel%d' % i for i in range(16)] + ['we_q', 'vddp', 'vss']
    L.append('.subckt row_decoder ' + ' '.join(ports[:12]))
    L.append('+ ' + ' '.join(ports[12:]))
    t.blank(); t.c('SEARCH MULTIPLEXER SELECT')
    t.inv('BSYN', 'busy', 'busy_n', 0.42, 0.84, 'five mux inputs')
    t.inv('BSYP', 'busy_n', 'busy_p', 0.42, 0.84, 'five mux inputs')

    t.blank(); t.c('CLOCK BUFFER')
    t.inv('CKN', 'clk', 'ck_n', 2.0, 4.0, 'twenty transmission gates')
    t.inv('CKP', 'ck_n', 'ck_p', 2.0, 4.0, 'twenty transmission gates')

    bits = [('a0', 'addr0', 'trim_addr0'), ('a1', 'addr1', 'trim_addr1'),
            ('a2', 'addr2', 'trim_addr2'), ('a3', 'addr3', 'trim_addr3'),
            ('w', 'we', 'trim_we')]
    for b, a, tr in bits:
        B = b.upper()
        t.blank(); t.c('BIT %s' % a.upper())
        t.nand2('M%sA' % B, a, 'busy_n', b + '_ma', 0.42, 0.42, 'minimum')
        t.nand2('M%sT' % B, tr, 'busy_p', b + '_mt', 0.42, 0.42, 'minimum')
        t.nand2('M%sO' % B, b + '_ma', b + '_mt', b + '_d', 0.42, 0.42, 'minimum')
        t.tg('F%sM' % B, b + '_d', b + '_m', 'ck_n', 'ck_p', 0.42, 0.42, 'master input')
        t.inv('F%sMI' % B, b + '_m', b + '_mn', 0.84, 1.68, 'drives a slave')
        t.inv('F%sMB' % B, b + '_mn', b + '_mb', 0.84, 1.68, 'drives a slave')
        t.inv('F%sMK' % B, b + '_mn', b + '_mk', 0.42, 0.42, 'keeper, weak', l=0.3)
        t.tg('F%sMF' % B, b + '_mk', b + '_m', 'ck_p', 'ck_n', 0.42, 0.42, 'keeper gate')
        t.tg('F%sS' % B, b + '_mn', b + '_s', 'ck_p', 'ck_n', 0.84, 0.84, 'slave input, on the clock path')
        t.inv('F%sSI' % B, b + '_s', b + '_q', 1.5, 3.0, 'two predecoders')
        t.inv('F%sSK' % B, b + '_q', b + '_sk', 0.42, 0.42, 'keeper, weak', l=0.3)
        t.tg('F%sSF' % B, b + '_sk', b + '_s', 'ck_n', 'ck_p', 0.42, 0.42, 'keeper gate')
        t.tg('F%sR' % B, b + '_mb', b + '_r', 'ck_p', 'ck_n', 0.84, 0.84, 'slave input, on the clock path')
        t.inv('F%sRI' % B, b + '_r', b + '_qn', 1.5, 3.0, 'two predecoders')
        t.inv('F%sRK' % B, b + '_qn', b + '_rk', 0.42, 0.42, 'keeper, weak', l=0.3)
        t.tg('F%sRF' % B, b + '_rk', b + '_r', 'ck_n', 'ck_p', 0.42, 0.42, 'keeper gate')

    t.blank(); t.c('WE OUTPUT')
    t.inv('WEQ', 'w_qn', 'we_q', 0.84, 1.68, 'pulse generator input')

    t.blank(); t.c('PREDECODE')
    for grp, (lo, hi) in (('L', ('a0', 'a1')), ('H', ('a2', 'a3'))):
        for k in range(4):
            x = lo + ('_q' if k & 1 else '_qn')
            y = hi + ('_q' if k & 2 else '_qn')
            t.nand2('P%s%d' % (grp, k), x, y, 'pre%s%d_n' % (grp.lower(), k), 2.0, 2.0, 'four final gates')

    t.blank(); t.c('ROW SELECT')
    for i in range(16):
        t.nor2('S%d' % i, 'prel%d_n' % (i & 3), 'preh%d_n' % (i >> 2), 'sel%d' % i, 0.84, 3.0,
               'row driver and wire')
    L.append('.ends row_decoder')
    return '\n'.join(L) + '\n'

HEADER = '* Generated by scripts/gen_row_blocks.py; edit the script, not this file.\n'
open('cells/row_decoder.spice', 'w').write(HEADER + row_decoder())
