# Cross-coupled shifter stage

require_relative 'estuary'

module Estuary
  # Input pair, loads and output inverter of the cross-coupled shifter, right of an input
  # stage that ends at band_left. The pair's gates are true_net (contact left of the pair, at
  # the low level) and AN (contact above, at n_top). Draws the frame, the 3.3 V well, VDDH and
  # the thick oxide from tgo_x0, and returns the pair's two gate pads and the width.
  Shifter = Struct.new(:true_pad, :comp_pad, :width, :pair)

  # Bottom of the load column: its drain contact stays clear of the VDD rail, so the load gate
  # above it lies under the rail
  def self.load_bottom
    snap(guides.vdd_bottom - M1_B - END_DIFF + CNT_F)
  end

  # Greatest finger of the lower row under the 3.3 V well
  def self.lower_finger
    snap(load_bottom - NW_C1 - NW_D1 - template['rows']['n_y0'])
  end

  # The XB poly column, left of the load column clear of the X gate's end cap
  def self.xb_column(band_left)
    snap(band_left + NW_B1 + NW_C1 - GAT_C - GAT_B - HEAD / 2)
  end

  def self.shifter(d, cell, devices, n_x:, band_left:, tgo_x0:, true_net:)
    t = template
    rows, band = t['rows'], t['nwell_1v2']
    g = guides
    vdd_y, rail_top, vdd_bottom = g.vdd_y, g.rail_top, g.vdd_bottom
    vdd_top = snap(vdd_y + t['rails']['width'] / 2)
    low, n_top = g.low, g.n_top
    pad = CNT_A / 2 + M1_C1
    keep_out = t['rail_keep_out']['half_width']

    # check the sizes against the shared chains
    mn1, mn2, mp1, mp2, mno, mpo = devices.values_at(*%w[MN1 MN2 MP1 MP2 MNO MPO])
    [mn1, mn2, mp1, mp2].each { |device| raise "#{cell}: #{device.name} is drawn with one finger" unless device.nf == 1 }
    raise "#{cell}: MN1 and MN2 share a chain, so their widths must match" unless mn1.w == mn2.w
    raise "#{cell}: MP1 and MP2 share a column, so their sizes must match" unless mp1.w == mp2.w && mp1.l == mp2.l
    raise "#{cell}: MNO and MPO share their gates, so their lengths must match" unless mno.l == mpo.l

    # lower row: the pair as four fingers, VSS-AN-XB-AN-VSS-A-X-A-VSS with A for true_net, and
    # the output NMOS on the last VSS, every finger short enough to stay clear of the 3.3 V
    # well. A pair too narrow to split stands as VSS-AN-XB and X-A-VSS, the output NMOS on the
    # second's VSS.
    finger = lower_finger
    pair_widths = split(mn1.w, 2)
    pair_widths = [mn1.w] if pair_widths.min < FINGER - 1e-6
    raise "#{cell}: MN1 finger of #{pair_widths.max} um is taller than the lower row's #{finger}" if pair_widths.max > finger + 1e-6
    mno_count = (mno.w / finger - 1e-6).ceil
    mno_widths = split(mno.w, mno_count)
    mno_nodes = fold('VSS', 'X', 'Y', mno_count)
    if pair_widths.size == 2
      nodes = ['VSS', 'AN', 'XB', 'AN', 'VSS', true_net, 'X', true_net, 'VSS'] + mno_nodes.drop(1)
      widths = pair_widths + pair_widths + mno_widths
      lengths = [mn2.l, mn2.l, mn1.l, mn1.l] + [mno.l] * mno_count
      pair = Chain.new(d, snap(n_x), rows['n_y0'], widths, lengths, nodes)
      lower = pair
    else
      pair = Chain.new(d, snap(n_x), rows['n_y0'], mn2.w, mn2.l, %w[VSS AN XB])
      right_x = snap([pair.x1 + ACT_B, xb_column(band_left) + pad + M1_B + STRAP / 2 - CNT_C - CNT_A / 2].max)
      lower = Chain.new(d, right_x, rows['n_y0'], [mn1.w] + mno_widths, [mn1.l] + [mno.l] * mno_count,
                        ['X', true_net, 'VSS'] + mno_nodes.drop(1))
    end
    chains = [pair, lower].uniq
    pair_top = chains.map(&:y1).max
    chains.each { |chain| chain.straps('VSS', rail_top - 0.01) }

    # true_net: the A fingers hang from a poly line under the pair, fed from a contact left of it
    line_top = snap(rows['n_y0'] - GAT_C - GAT_B)
    a_gates = lower.gates_of(true_net)
    true_x = snap(pair.x0 - STRAP / 2 + CNT_C + CNT_A / 2 - M1_B - pad)
    d.box('GatPoly', true_x - HEAD / 2, line_top - GAT_A, a_gates.last[:x1], line_top)
    a_gates.each { |gate| d.box('GatPoly', gate[:x0], line_top - 0.01, gate[:x1], gate[:y0]) }
    true_pad = rail_contact(d, true_x, low)

    # AN: the two AN fingers joined above the pair, the contact above the first
    an_gates = pair.gates_of('AN')
    if an_gates.size > 1
      bridge = snap(an_gates.map { |gate| gate[:y1] }.max + GAT_D)
      d.box('GatPoly', an_gates.first[:x0], bridge, an_gates.last[:x1], bridge + GAT_A)
      an_gates.each { |gate| d.box('GatPoly', gate[:x0], gate[:y1], gate[:x1], bridge + 0.01) }
    end
    comp_pad = gate_contact(d, pair, 'AN', 1, level: n_top - CNT_A / 2, gate: an_gates.first)

    # well and its two columns: the loads beside the output PMOS, both PMOS turned on their side
    well_x0 = snap(band_left + NW_B1)
    p_x = snap(well_x0 + NW_C1)
    xb_x = xb_column(band_left)
    bottom = load_bottom
    well_y0 = snap(bottom - NW_C1)
    raise "#{cell}: the pair reaches into the 3.3 V well" if pair_top + NW_D1 > well_y0 + 1e-6
    x_gate = snap(vdd_top + M1_E + STRAP / 2 + CNT_A / 2 + CNT_F)
    xb_top = snap(bottom + END_DIFF + mp1.l)
    vddh_row = snap(x_gate - CNT_F - CNT_A / 2)
    raise "#{cell}: the load length #{mp1.l} leaves no room for VDDH above the rail" if vddh_row - CNT_A / 2 < xb_top + CNT_F - 1e-6
    loads = Column.new(d, p_x, bottom, mp1.w, [mp1.l, mp2.l], %w[X XB VDDH X XB],
                       heights: { 1 => x_gate - xb_top }, rows: { 1 => vddh_row })
    # the columns' gates count as unrelated, so they keep Gat.b1 apart, and each keeps its end cap
    gap = [GAT_B1, GAT_C + GAT_D].max
    o_x = snap(loads.x1 + gap)
    out_widths = split(mpo.w, 2)
    out_widths = [mpo.w] if out_widths.min < FINGER - 1e-6
    out_nodes = out_widths.size == 2 ? %w[VDDH X Y X VDDH] : %w[Y X VDDH]
    # the top source runs on past the pSD edge as an N+ tie butted to it. The tie keeps a contact
    # row of its own, since NBL.e takes N+ joined only through the silicide as an unrelated net.
    gates_top = snap(x_gate + out_widths.size * mpo.l + (out_widths.size - 1) * MID_DIFF)
    psd_edge = snap([gates_top, x_gate + mp2.l].max + PSD_I1)
    tie_row = snap(psd_edge + CNT_G1 + CNT_A / 2)
    tie_top = snap(psd_edge + [PSD_F, CNT_G1 + CNT_A + CNT_C].max)
    out = Column.new(d, o_x, snap(x_gate - END_DIFF), out_widths, mpo.l, out_nodes,
                     heights: { out_widths.size => tie_top - gates_top })
    raise "#{cell}: the output PMOS column ends at #{tie_top}, above the row's #{rows['p_y1']}" if tie_top > rows['p_y1'] + 1e-6
    tie_cuts = contact_row(d, tie_row, o_x + CNT_C, o_x + out_widths.last - CNT_C)

    # X: one poly line across both columns, a comb down the right, crossing the rail to the
    # output NMOS; the load gate keeps its own length and its end cap
    top_gate = out.gates.last
    comb_x = snap(out.x1 + GAT_D + GAT_A / 2)
    comb = [comb_x - GAT_A / 2, comb_x + GAT_A / 2]
    d.box('GatPoly', p_x - GAT_C, x_gate, comb[1], snap(x_gate + mpo.l))
    jog = snap(pair_top + GAT_C + GAT_B)
    d.box('GatPoly', comb[0], jog, comb[1], top_gate[:y1])
    d.box('GatPoly', top_gate[:x1], top_gate[:y0], comb[1], top_gate[:y1])
    # the jog runs from the comb over the output NMOS gates to a contact above the pair's X drain
    mno_gates = lower.gates_of('X')
    x_drain_low = lower.diffusions_of('X').first
    jog_x0 = [comb[0], x_drain_low[:x] - HEAD / 2, mno_gates.first[:x0]].min
    d.box('GatPoly', jog_x0, jog, [comb[1], mno_gates.last[:x1]].max, jog + GAT_A)
    mno_gates.each { |gate| d.box('GatPoly', gate[:x0], gate[:y1], gate[:x1], jog + 0.01) }
    jog_pad = rail_contact(d, x_drain_low[:x], snap(jog + HEAD / 2))

    # XB: the load gate under the rail reaches left to a poly column with a contact at n_top
    # for the pair's drain and one beside the load's upper drain
    xb_gate = loads.gate('XB')
    xb_upper = loads.diffusions.last
    d.box('GatPoly', xb_x - GAT_A / 2, xb_gate[:y0], p_x, xb_gate[:y1])
    d.box('GatPoly', xb_x - GAT_A / 2, n_top, xb_x + GAT_A / 2, xb_upper[:y])
    rail_contact(d, xb_x, n_top)
    d.box('GatPoly', xb_x - HEAD / 2, n_top, xb_x + HEAD / 2, xb_gate[:y0])
    rail_contact(d, xb_x, xb_upper[:y])
    xb_low = pair.strap('XB', nil, n_top + WIRE / 2)
    raise "#{cell}: the XB column stands left of the pair's XB drain" if xb_x < xb_low.cx
    raise "#{cell}: the XB wire reaches the pair's X drain" if xb_x + pad + M1_B > x_drain_low[:x] - STRAP / 2 + 1e-6
    wire(d, xb_low.x0, xb_x + pad, n_top)
    loads.bar('XB', xb_x - pad)

    # X's drains meet on a wire below n_top, the load's lower drain and the pair's, whose strap
    # also holds the jog's contact
    x_level = snap(n_top - WIRE - M1_B)
    x_drain = loads.diffusion('X')
    d.box('Metal1', x_drain[:cont_x0] - M1_C1, x_level - WIRE / 2, x_drain[:cont_x1] + M1_C1, x_drain[:y] + CNT_A / 2)
    lower.strap('X', nil, x_level + WIRE / 2, diffusion: x_drain_low)
    d.box('Metal1', jog_pad.x0, jog_pad.y0, jog_pad.x1, x_level)
    wire(d, x_drain[:cont_x0] - M1_C1, x_drain_low[:x] + STRAP / 2, x_level)

    # Y: from the output PMOS's middle drain across the comb to a poly column over the rail,
    # then down to the output NMOS
    y_x = snap(comb[1] + GAT_B + HEAD / 2)
    y_upper = out.diffusion('Y')
    out.bar('Y', nil, y_x + pad)
    rail_crossing(d, y_x, n_top, y_upper[:y])
    ends = lower.diffusions_of('Y').map { |one| lower.strap('Y', nil, n_top + WIRE / 2, diffusion: one) }
    wire(d, [y_x - pad, ends.first.x0].min, [y_x + pad, ends.last.x1].max, n_top)
    y_low, = pin_strap(d, lower, lower.diffusions_of('Y').first)

    # VDDH: the lower sources on one bar with a via just clear of the rail's band, and the top
    # source with its tie, each up to the piece
    low_end = out_widths.size == 2 ? out.diffusions.first[:cont_x1] : loads.diffusion('VDDH')[:cont_x1]
    d.box('Metal1', loads.diffusion('VDDH')[:cont_x0] - M1_C1, vddh_row - STRAP / 2, low_end + M1_C1, vddh_row + STRAP / 2)
    low_x = snap((p_x + loads.x1) / 2.0)
    low_via = snap(vdd_y + keep_out + V1_A / 2 + M2_C1)
    via(d, low_x, low_via)
    top_x = snap((o_x + out.x1) / 2.0)
    top_source = out.bar('VDDH', diffusion: out.diffusions.last)
    d.box('Metal1', tie_cuts.first.x0 - M1_C1, top_source.y0, tie_cuts.last.x1 + M1_C1, tie_row + STRAP / 2)
    vddh_y = t['vddh']['y']
    via(d, top_x, top_source.cy)
    metal2_path(d, [[low_x, low_via], [low_x, vddh_y]])
    metal2_path(d, [[top_x, top_source.cy], [top_x, vddh_y]])

    # pSD over both columns up to the tie's edge, and over the load's top above it
    d.box('pSD', p_x - PSD_I1, bottom - PSD_C, out.x1 + PSD_I1, psd_edge)
    d.box('pSD', p_x - PSD_C, bottom - PSD_C, loads.x1 + PSD_C, loads.y1 + PSD_C) if loads.y1 + PSD_C > psd_edge

    # the cell's width. The right edge has no band, so a neighbour's 1.2 V NWell reaches in by
    # its overhang, and the 3.3 V well and the lower row keep their spacing from that.
    well_x1 = snap(out.x1 + NW_C1)
    reach = band['overhang']
    oxide = t['thick_oxide']
    rise = [band['y0'] - pair_top, 0.0].max
    beside = Math.sqrt([NW_D1**2 - rise**2, 0.0].max)
    needed = [well_x1 + NW_B1 + reach, lower.x1 + beside + reach, lower.x1 + TGO_A + oxide['edge_clearance'],
              y_x + HEAD / 2 + GAT_B].max
    sites = (needed / t['site']['width'] - 1e-6).ceil
    width = Frame.new(d, sites, band_left: band_left, band_right: nil).width
    d.box('NWell', well_x0, well_y0, well_x1, snap(tie_top + NW_E1))
    piece = vddh_piece(d, [low_x, top_x], width)

    # thick oxide over every hv device
    d.box('ThickGateOx', snap(tgo_x0), oxide['y0'], width - oxide['edge_clearance'], oxide['y1'])

    # labels
    d.label('Metal1.text', 'Y', y_low.cx, y_low.cy)
    d.label('Metal1.text', 'VDD', width / 2, vdd_y)
    t['rails']['vss_y'].each { |y| d.label('Metal1.text', 'VSS', width / 2, y) }
    d.label('Metal2.text', 'VDDH', piece.cx, piece.cy)
    Shifter.new(true_pad, comp_pad, width, pair)
  end
end
