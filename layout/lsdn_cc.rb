# LSDN_CC generator

require_relative 'estuary'

module Estuary
  # Cross-coupled shifter used downward. The thin loads stand in the left band under the VDD
  # rail and the thin output inverter above it, mirrored as in the kit's upper row. The hv pair
  # and the input NMOS share the lower row, and the input PMOS stands on its side in the 3.3 V
  # well.
  def self.lsdn_cc(cell, devices)
    t = template
    d = Drawing.new(cell)
    rows, band, rails = t['rows'], t['nwell_1v2'], t['rails']
    g = guides
    vdd_y, rail_top, vdd_bottom = g.vdd_y, g.rail_top, g.vdd_bottom
    vdd_top = snap(vdd_y + rails['width'] / 2)
    height = t['site']['height']
    top_rail_bottom = snap(height - rails['width'] / 2)
    low, n_top = g.low, g.n_top
    pad = CNT_A / 2 + M1_C1
    via_pad = V1_A / 2 + V1_C1
    tall = snap(M1_D / (2 * pad) + 0.005) / 2
    oxide = t['thick_oxide']
    edge = t['input_inverter']['x0']
    p_y1 = t['input_inverter']['p_y1']
    overhang = t['psd']['overhang']

    # check the sizes against the slots and the shared chains
    mni, mpi, mn1, mn2, mp1, mp2, mno, mpo = devices.values_at(*%w[MNI MPI MN1 MN2 MP1 MP2 MNO MPO])
    devices.each_value do |device|
      fit(cell, device, device.slot)
      raise "#{cell}: #{device.name} is drawn with one finger" unless device.nf == 1
    end
    raise "#{cell}: MP1 and MP2 share a chain, so their sizes must match" unless mp1.w == mp2.w && mp1.l == mp2.l
    raise "#{cell}: MNO and MPO share their gate, so their lengths must match" unless mno.l == mpo.l

    # draw the loads X-XB-VDD-X-XB under the rail
    loads = Chain.new(d, edge, snap(p_y1 - mp1.w), mp1.w, [mp1.l, mp2.l], %w[X XB VDD X XB])
    loads.strap('VDD', nil, vdd_bottom + 0.01)
    x_gate, xb_gate = loads.gate('X'), loads.gate('XB')
    x_centre = snap((x_gate[:x0] + x_gate[:x1]) / 2.0)
    xb_centre = snap((xb_gate[:x0] + xb_gate[:x1]) / 2.0)

    # The two cross connections would cross under the loads, so each leaves on Metal2. X runs
    # from the first drain to its gate contact just clear of the straps above, and XB's gate
    # contact sits one Metal2 pitch lower.
    x_level = snap(loads.y0 + CNT_C - M1_C1 - M1_B - via_pad)
    xb_level = snap(x_level - 2 * via_pad - M2_B)
    loads.strap('X', x_level - WIRE / 2)
    x_pad = gate_contact(d, loads, 'X', -1, level: x_level - CNT_A / 2, centre_x: x_centre)
    wire(d, loads.diffusion('X')[:x] - STRAP / 2, x_pad.x1, x_level)
    via(d, x_centre, x_level)
    gate_contact(d, loads, 'XB', -1, level: xb_level - CNT_A / 2, centre_x: xb_centre)
    d.box('Metal1', xb_centre - pad, xb_level - tall, xb_centre + pad, xb_level + tall)
    via(d, xb_centre, xb_level)

    # drop the XB drain to its line right of the X gate contact
    xb_drain = loads.diffusion('XB')
    drop_x = snap([xb_drain[:x], x_pad.x1 + M1_B + STRAP / 2].max)
    d.box('Metal1', xb_drain[:x] - STRAP / 2, xb_drain[:cont_y0] - M1_C1, xb_drain[:x] + STRAP / 2, xb_drain[:cont_y1] + M1_C1)
    d.box('Metal1', xb_drain[:x] - STRAP / 2, xb_drain[:cont_y0] - M1_C1, drop_x + STRAP / 2, xb_drain[:cont_y0] + CNT_A + M1_C1)
    d.box('Metal1', drop_x - STRAP / 2, xb_level - via_pad, drop_x + STRAP / 2, xb_drain[:cont_y0] + CNT_A + M1_C1)
    via(d, drop_x, xb_level)

    # mirror the output inverter above the rail
    out_x = snap(x_gate[:x0] - END_DIFF)
    out_p = Chain.new(d, out_x, snap(height - p_y1), mpo.w, mpo.l, %w[VDD X Y])
    out_n = Chain.new(d, out_x, snap(height - rows['n_y0'] - mno.w), mno.w, mno.l, %w[VSS X Y])
    poly_link(d, out_p, out_n, 'X')
    out_p.strap('VDD', vdd_top - 0.01)
    out_n.strap('VSS', nil, top_rail_bottom + 0.01)

    # carry X across the rail on the loads' gate poly
    d.box('GatPoly', x_gate[:x0], p_y1, x_gate[:x0] + mpo.l, out_p.y0)

    # join the Y drains, landing on the first track above MPO
    y_strap, = pin_strap(d, out_p, out_p.diffusion('Y'))
    d.box('Metal1', y_strap.x0, y_strap.y0, y_strap.x1, out_n.diffusion('Y')[:cont_y1] + M1_C1)

    # cover both thin PMOS rows with pSD past the left edge, as the kit does
    d.box('pSD', -overhang, loads.y0 - PSD_I, loads.x1 + PSD_C, loads.y1 + PSD_I)
    d.box('pSD', -overhang, out_p.y0 - PSD_I, out_p.x1 + PSD_C, out_p.y1 + PSD_I)
    thin_x1 = [loads.x1, out_p.x1, out_n.x1].max
    band_left = snap([loads.x1, out_p.x1].max + NW_C)
    tgo_x0 = snap(thin_x1 + TGO_B)

    # Place the pair X-A-VSS-AN-XB clear of the band by NW.d1, which a short pair meets on a
    # slant, and of the thin devices by TGO.b. XB keeps its contacts below the AN wire.
    pair_top = snap(rows['n_y0'] + [mn1.w, mn2.w].max)
    rise = [band['y0'] - pair_top, 0.0].max
    beside = Math.sqrt([NW_D1**2 - rise**2, 0.0].max)
    pair_x = [snap(tgo_x0 + TGO_A), ((band_left + beside) * 200 - 1e-6).ceil / 200.0].max
    pair = Chain.new(d, pair_x, rows['n_y0'], [mn1.w, mn2.w], [mn1.l, mn2.l], %w[X A VSS AN XB],
                     contacts: { 'XB' => [nil, g.below_n_top] })
    pair.strap('VSS', rail_top - 0.01)

    # wire X and XB to the pair's drains
    x_drain, xb_low = pair.diffusion('X'), pair.diffusion('XB')
    pair.strap('X', x_level - via_pad, x_level + via_pad)
    pair.strap('XB', xb_level - via_pad, xb_level + via_pad)
    via(d, x_drain[:x], x_level)
    via(d, xb_low[:x], xb_level)
    metal2_path(d, [[x_centre, x_level], [x_drain[:x], x_level]])
    metal2_path(d, [[xb_centre, xb_level], [xb_low[:x], xb_level]])

    # Turn the input PMOS on its side in the 3.3 V well, VDDH on top with a butted N+ tie. The
    # well keeps NW.d1 from the lower row under it.
    well_x0 = snap(band_left + NW_B1)
    pa_x = snap(well_x0 + NW_C1)
    chain_top = snap(rows['n_y0'] + [mn1.w, mn2.w, mni.w].max)
    above_row = snap(vdd_top + M1_E + CNT_A / 2)
    drain_row = snap([above_row, chain_top + NW_D1 + NW_C1 + END_DIFF - CNT_F - CNT_A / 2].max)
    gate_y0 = snap(drain_row + CNT_A / 2 + CNT_F)
    psd_edge = snap(gate_y0 + mpi.l + PSD_I1)
    tie_row = snap(psd_edge + CNT_G1 + CNT_A / 2)
    tie_top = snap(psd_edge + [PSD_F, CNT_G1 + CNT_A + CNT_C].max)
    input_p = Column.new(d, pa_x, snap(gate_y0 - END_DIFF), mpi.w, mpi.l, %w[AN A VDDH],
                         heights: { 1 => tie_top - gate_y0 - mpi.l }, rows: { 0 => drain_row })
    tie_cuts = contact_row(d, tie_row, pa_x + CNT_C, input_p.x1 - CNT_C)
    d.box('pSD', pa_x - PSD_I1, input_p.y0 - PSD_C, input_p.x1 + PSD_I1, psd_edge)
    well_x1 = snap(input_p.x1 + NW_C1)

    # place the input NMOS right of the pair and of the input PMOS
    a_line = input_p.gate('A')
    a_x0 = snap([pair.x1 + ACT_B + END_DIFF, input_p.x1 + GAT_D].max)
    input_n = Chain.new(d, snap(a_x0 - END_DIFF), rows['n_y0'], mni.w, mni.l, %w[AN A VSS])
    input_n.strap('VSS', rail_top - 0.01)
    a_gate = input_n.gate('A')
    d.box('GatPoly', a_gate[:x0], a_gate[:y1], a_gate[:x0] + GAT_A, a_line[:y1])
    d.box('GatPoly', input_p.x1, a_line[:y0], a_gate[:x0] + GAT_A, a_line[:y1])

    # carry AN across the rail on the pair's gate poly
    an_gate = pair.gate('AN')
    an_pad = gate_contact(d, pair, 'AN', 1, level: n_top - CNT_A / 2)
    an_strap = input_n.strap('AN', nil, n_top + WIRE / 2)
    wire(d, an_pad.x0, an_strap.x1, n_top)
    head_x = snap([an_gate[:x0] + GAT_A / 2, pa_x - GAT_C - GAT_B - HEAD / 2].min)
    raise "#{cell}: the AN column meets the input PMOS" if an_gate[:x0] + GAT_A > pa_x - GAT_D + 1e-6
    raise "#{cell}: the AN contact leaves its column" if head_x + HEAD / 2 < an_gate[:x0] - 1e-6
    d.box('GatPoly', an_gate[:x0], n_top, an_gate[:x0] + GAT_A, drain_row + CNT_A / 2 + CNT_D)
    d.box('GatPoly', head_x - HEAD / 2, drain_row - CNT_A / 2 - CNT_D, head_x + HEAD / 2, drain_row + CNT_A / 2 + CNT_D)
    d.box('Cont', head_x - CNT_A / 2, drain_row - CNT_A / 2, head_x + CNT_A / 2, drain_row + CNT_A / 2)
    input_p.bar('AN', head_x - pad, tall: CNT_A)

    # Join both A gates under the lower row to a contact right of the input NMOS. Wide loads
    # bring the XB pads down over the pin's track left of the pair, so the pin stands right.
    line_top = snap(rows['n_y0'] - GAT_C - GAT_B)
    a_x = snap(input_n.x1 + STRAP / 2 - CNT_C - CNT_A / 2 + M1_B + pad)
    rail_contact(d, a_x, low)
    d.box('GatPoly', pair.gate('A')[:x0], line_top - GAT_A, a_x + HEAD / 2, line_top)
    [pair.gate('A'), a_gate].each { |gate| d.box('GatPoly', gate[:x0], line_top - 0.01, gate[:x1], gate[:y0]) }
    a_track = track_x(a_x - pad + STRAP / 2)
    a_wire = wire(d, a_x - pad, a_track + STRAP / 2, low)
    pin_stub(d, a_wire, a_track)

    # take the VDDH source and tie up to the piece
    source = input_p.bar('VDDH', diffusion: input_p.diffusions.last)
    d.box('Metal1', tie_cuts.first.x0 - M1_C1, source.y0, tie_cuts.last.x1 + M1_C1, tie_row + STRAP / 2)
    vddh_x = snap((pa_x + input_p.x1) / 2.0)
    via(d, vddh_x, source.cy)
    metal2_path(d, [[vddh_x, source.cy], [vddh_x, t['vddh']['y']]])

    # Size the cell. The right edge has no band, so a neighbour's 1.2 V NWell reaches in by
    # its overhang, and the 3.3 V well and the lower row keep their spacing from that.
    reach = band['overhang']
    rise = [band['y0'] - input_n.y1, 0.0].max
    beside = Math.sqrt([NW_D1**2 - rise**2, 0.0].max)
    needed = [well_x1 + NW_B1 + reach, input_n.x1 + beside + reach, input_n.x1 + TGO_A + oxide['edge_clearance'],
              a_wire.x1 + M1_B / 2].max
    sites = (needed / t['site']['width'] - 1e-6).ceil
    width = Frame.new(d, sites, band_left: band_left, band_right: nil).width
    d.box('NWell', well_x0, snap(input_p.y0 - NW_C1), well_x1, snap(tie_top + NW_E1))
    piece = vddh_piece(d, [vddh_x], width)
    d.box('ThickGateOx', tgo_x0, oxide['y0'], width - oxide['edge_clearance'], oxide['y1'])

    # label the pins
    d.label('Metal1.text', 'A', a_track, low)
    d.label('Metal1.text', 'Y', y_strap.cx, y_strap.cy)
    d.label('Metal1.text', 'VDD', width / 2, vdd_y)
    rails['vss_y'].each { |y| d.label('Metal1.text', 'VSS', width / 2, y) }
    d.label('Metal2.text', 'VDDH', piece.cx, piece.cy)
    d
  end
end

Estuary.main(:lsdn_cc)
