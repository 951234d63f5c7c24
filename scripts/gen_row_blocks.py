#!/usr/bin/env python3
"""Type out cells/row_driver.spice and cells/row_decoder.spice."""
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
def row_driver():
    t = Net()
    L = t.lines
    L.append('.subckt row_driver sel src dst rp wp vr vw line vddp vss')
    t.blank(); t.c('ROLE DECODE')
    t.nand2('SRCB', 'src', 'sel', 'src_sel_n', 0.42, 0.42, 'static, minimum')
    t.inv('SRC', 'src_sel_n', 'src_sel', 0.84, 1.26, 'drives one stack input')
    t.nand2('DSTB', 'dst', 'sel', 'dst_sel_n', 0.42, 0.42, 'static, minimum')
    t.inv('DST', 'dst_sel_n', 'dst_sel', 0.84, 1.26, 'drives one stack input')

    t.blank(); t.c('READ SWITCH GATE')
    t.c('The stack includes the write gate, so the read switch cannot close while the')
    t.c('write switch conducts even if src and dst were both asserted.')
    # gate_read = NAND3(rp, src_sel, gate_write), rp next to the output
    t.p('GRPP', 'gate_read', 'rp', 'vddp', 8.0, why='closes the switch fast on rp fall')
    t.p('GRPS', 'gate_read', 'src_sel', 'vddp', 1.0, why='static input')
    t.p('GRPW', 'gate_read', 'gate_write', 'vddp', 1.0, why='interlock input')
    t.n('GRNP', 'gate_read', 'rp', 'gr_x1', 6.0, why='3-stack into a 48 um gate')
    t.n('GRNS', 'gr_x1', 'src_sel', 'gr_x2', 6.0, why='3-stack into a 48 um gate')
    t.n('GRNW', 'gr_x2', 'gate_write', 'vss', 6.0, why='3-stack into a 48 um gate')

    t.blank(); t.c('WRITE SWITCH GATE')
    t.p('GWPP', 'gate_write', 'wp', 'vddp', 4.0, why='closes the switch fast on wp fall')
    t.p('GWPS', 'gate_write', 'dst_sel', 'vddp', 0.6, why='static input')
    t.p('GWPR', 'gate_write', 'gate_read', 'vddp', 0.6, why='interlock input')
    t.n('GWNP', 'gate_write', 'wp', 'gw_x1', 3.0, why='3-stack into a 16 um gate')
    t.n('GWNS', 'gw_x1', 'dst_sel', 'gw_x2', 3.0, why='3-stack into a 16 um gate')
    t.n('GWNR', 'gw_x2', 'gate_read', 'vss', 3.0, why='3-stack into a 16 um gate')

    t.blank(); t.c('SWITCH GATE SENSE')
    t.c('High trip point, so the pull-down waits until a switch gate is near vddp')
    t.c('and the switch is off even at the top of the vw range.')
    t.inv('SNR', 'gate_read', 'read_on', 0.84, 3.0, 'skewed high threshold', l=0.15)
    t.inv('SNW', 'gate_write', 'write_on', 0.84, 3.0, 'skewed high threshold', l=0.15)

    t.blank(); t.c('PULL-DOWN GATE')
    t.c('Off directly from rp or wp in one stage, on only after both switch gates are high.')
    t.n('PDNR', 'hold', 'read_on', 'vss', 1.0, why='light load')
    t.n('PDNW', 'hold', 'write_on', 'vss', 1.0, why='light load')
    t.n('PDNRP', 'hold', 'rp', 'pd_x1', 2.0, why='fast turn-off')
    t.n('PDNRS', 'pd_x1', 'src_sel', 'vss', 2.0, why='fast turn-off')
    t.n('PDNWP', 'hold', 'wp', 'pd_x2', 2.0, why='fast turn-off')
    t.n('PDNWS', 'pd_x2', 'dst_sel', 'vss', 2.0, why='fast turn-off')
    t.p('PDPR', 'pd_y1', 'read_on', 'vddp', 3.0, why='4-stack pull-up')
    t.p('PDPW', 'pd_y2', 'write_on', 'pd_y1', 3.0, why='4-stack pull-up')
    t.p('PDPRP', 'pd_y3', 'rp', 'pd_y2', 3.0, why='4-stack pull-up')
    t.p('PDPRS', 'pd_y3', 'src_sel', 'pd_y2', 3.0, why='4-stack pull-up')
    t.p('PDPWP', 'hold', 'wp', 'pd_y3', 3.0, why='4-stack pull-up')
    t.p('PDPWS', 'hold', 'dst_sel', 'pd_y3', 3.0, why='4-stack pull-up')

    t.blank(); t.c('LINE')
    t.c('PMOS switches only. At ss and -40 C vr can sit near 1.1 V with the well at vddp,')
    t.c('so the read switch runs on about 0.1 V of overdrive and is made wide.')
    L.append(dev('SWR', 'p', 'line', 'gate_read', 'vr', 'vddp', 48, 0.15, 'read level, little overdrive'))
    L.append(dev('SWW', 'p', 'line', 'gate_write', 'vw', 'vddp', 16, 0.15, 'write level, more overdrive'))
    L.append(dev('HLD', 'n', 'line', 'hold', 'vss', 'vss', 3.0, 0.15, '30 fF from vw in 0.3 ns'))
    L.append('.ends row_driver')
    return '\n'.join(L) + '\n'

# ---------------- row_decoder ----------------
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
open('cells/row_driver.spice', 'w').write(HEADER + row_driver())
open('cells/row_decoder.spice', 'w').write(HEADER + row_decoder())
