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

def row_decoder():
    t = Net()
    L = t.lines
    ports = ['clk', 'addr0', 'addr1', 'addr2', 'addr3', 'we', 'busy',
             'trim_addr0', 'trim_addr1', 'trim_addr2', 'trim_addr3', 'trim_we'] + \
            ['row_on'] + ['on%d' % i for i in range(16)] + ['we_q', 'we_n', 'vddp', 'vss']
    L.append('.subckt row_decoder ' + ' '.join(ports[:13]))
    L.append('+ ' + ' '.join(ports[13:]))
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
        t.inv('F%sSI' % B, b + '_s', b + '_q', 1.5, 3.0, 'keeper only' if b == 'w' else 'two predecoders')
        t.inv('F%sSK' % B, b + '_q', b + '_sk', 0.42, 0.42, 'keeper, weak', l=0.3)
        t.tg('F%sSF' % B, b + '_sk', b + '_s', 'ck_n', 'ck_p', 0.42, 0.42, 'keeper gate')
        t.tg('F%sR' % B, b + '_mb', b + '_r', 'ck_p', 'ck_n', 0.84, 0.84, 'slave input, on the clock path')
        qn = 'we_n' if b == 'w' else b + '_qn'
        t.inv('F%sRI' % B, b + '_r', qn, 1.5, 3.0, 'pulse generator inputs' if b == 'w' else 'two predecoders')
        t.inv('F%sRK' % B, qn, b + '_rk', 0.42, 0.42, 'keeper, weak', l=0.3)
        t.tg('F%sRF' % B, b + '_rk', b + '_r', 'ck_n', 'ck_p', 0.42, 0.42, 'keeper gate')

    t.blank(); t.c('WE OUTPUTS')
    t.c('we_n leaves straight from the flip-flop, ahead of the read start.')
    t.inv('WEQ', 'we_n', 'we_q', 0.84, 1.68, 'pulse generator input')

    t.blank(); t.c('PREDECODE, low pair active low, high pair active high')
    for k in range(4):
        x = 'a0' + ('_q' if k & 1 else '_qn')
        y = 'a1' + ('_q' if k & 2 else '_qn')
        t.nand2('PL%d' % k, x, y, 'prel%d_n' % k, 1.0, 1.0, 'four final gates')
    for k in range(4):
        x = 'a2' + ('_qn' if k & 1 else '_q')
        y = 'a3' + ('_qn' if k & 2 else '_q')
        t.nor2('PH%d' % k, x, y, 'preh%d' % k, 0.42, 1.68, 'one group gate')

    t.blank(); t.c('GROUP ENABLES')
    t.c('row_on reaches four group gates, and each group gate four final gates, so')
    t.c('only the selected row driver sees the pulse.')
    for k in range(4):
        t.nand2('G%d' % k, 'row_on', 'preh%d' % k, 'grp%d_n' % k, 2.0, 1.0, 'four final gates and wire')

    t.blank(); t.c('ENABLE WIRES, about 70 um for row_on and 20 um for each group')
    L.append('Xwrow_on row_on vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2')
    for k in range(4):
        L.append('Xwgrp%d grp%d_n vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1' % (k, k))

    t.blank(); t.c('ROW ENABLES')
    for i in range(16):
        t.nor2('S%d' % i, 'grp%d_n' % (i >> 2), 'prel%d_n' % (i & 3), 'on%d' % i, 0.5, 2.0,
               'two driver gates and wire')
    L.append('.ends row_decoder')
    return '\n'.join(L) + '\n'

HEADER = '* Generated by scripts/gen_row_blocks.py; edit the script, not this file.\n'
open('cells/row_decoder.spice', 'w').write(HEADER + row_decoder())
