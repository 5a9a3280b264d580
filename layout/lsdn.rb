# LSDN generator

require_relative 'estuary'

module Estuary
  # Two inverters. The first, on VDDH, has its NMOS in the lower row and its PMOS in the 3.3 V
  # well, one poly line through both. The second has its NMOS in the lower row and its hv PMOS
  # in the right band, where it spans the VDD rail.
  def self.lsdn(cell, devices)
    t = template
    d = Drawing.new(cell)
    rows, band = t['rows'], t['nwell_1v2']
    g = guides
    vdd_y, rail_top, vdd_bottom = g.vdd_y, g.rail_top, g.vdd_bottom
    low, n_top, p_low, above_low, below_n_top = g.low, g.n_top, g.p_low, g.above_low, g.below_n_top
    band_left = snap(band['tie_width'] + band['overhang'])

    # check the sizes against the slots and the shared gate
    mna, mpa, mny, mpy = devices.values_at(*%w[MNA MPA MNY MPY])
    devices.each_value { |device| fit(cell, device, device.slot) }
    [mna, mpa, mny].each { |device| raise "#{cell}: #{device.name} is drawn with one finger" unless device.nf == 1 }
    raise "#{cell}: MNA and MPA share their gate, so their lengths must match" unless mna.l == mpa.l

    # first inverter's PMOS, drain on the left, the well tie beside its source. The inverter
    # stands with its gate on a Metal2 track, so A's pin is its gate contact and a stub.
    a_track = track_x(band_left + NW_B1 + NW_C1 + END_DIFF + mna.l / 2)
    p_x = snap(a_track - END_DIFF - mna.l / 2)
    first_p = Chain.new(d, p_x, rows['p_y0'], mpa.w, mpa.l, %w[AN A VDDH])
    an_high = first_p.strap('AN', p_low - WIRE / 2)
    first_p.strap('VDDH')
    tie_x0 = snap(first_p.x1 + ACT_B)
    tie = d.box('Activ', tie_x0, rows['p_y0'], tie_x0 + t['well_tie']['width'], rows['p_y0'] + t['well_tie']['height'])
    tie_cut = contact_column(d, tie.cx, tie.y0 + CNT_C, tie.y1 - CNT_C).first
    vddh_x = first_p.diffusion('VDDH')[:x]
    vddh_y = tie_cut.cy
    wire(d, vddh_x - STRAP / 2, tie.cx + CNT_A / 2 + M1_C1, vddh_y)
    d.box('pSD', first_p.x0 - PSD_C, first_p.y0 - PSD_I1, first_p.x1 + PSD_C, first_p.y1 + PSD_I1)
    well_x1 = snap(tie.x1 + NW_C1)

    # lower row: first inverter's NMOS under its PMOS, then the second inverter's NMOS
    first_n_y0 = lifted(rows['n_y0'], above_low - CNT_C, rows['n_y1'], mna.w)
    first_n = Chain.new(d, p_x, first_n_y0, mna.w, mna.l, %w[AN A VSS],
                        contacts: { 0 => [above_low, below_n_top], 1 => [nil, below_n_top] })
    second_n = Chain.new(d, snap(first_n.x1 + ACT_B), rows['n_y0'], mny.w, mny.l, %w[VSS AN Y],
                         contacts: { 0 => [nil, below_n_top] })
    [first_n, second_n].each { |chain| chain.strap('VSS', rail_top - 0.01) }
    poly_link(d, first_n, first_p, 'A')
    an_low = first_n.strap('AN')
    an_pad = gate_contact(d, second_n, 'AN', 1, level: n_top - CNT_A / 2)
    d.box('Metal1', an_low.x0, an_low.y1 - 0.01, an_low.x1, n_top)
    wire(d, an_low.x0, an_pad.x1, n_top)
    y_low, _, y_wire = pin_strap(d, second_n, second_n.diffusion('Y'))

    # A's pin: the gate contact below the first NMOS and a stub up to the first usable track
    a_pad = gate_contact(d, first_n, 'A', -1, level: low - CNT_A / 2, centre_x: a_track)
    pin_stub(d, a_pad, a_track)

    # second inverter's PMOS in the right band, across the VDD rail, folded into fingers
    n_right = snap(second_n.x1 + NW_D1 + NW_C1)
    py_x = snap([n_right, well_x1 + NW_B1 + NW_C1].max)
    py_y0 = snap(band['y0'] + NW_C1)
    below_rail = vdd_bottom - M1_B - M1_C1
    below_p_low = p_low - WIRE / 2 - M1_B - M1_C1
    second_p = Chain.new(d, py_x, py_y0, mpy.finger, mpy.l, fold('Y', 'AN', 'VDD', mpy.nf),
                         contacts: { 'Y' => [nil, below_rail], 'VDD' => [nil, below_p_low] })
    second_p.straps('VDD', nil, vdd_y)
    # the Y wire runs through Y's landing, under the VDD straps of a folded PMOS
    raise "#{cell}: the Y wire meets the band PMOS" if y_wire + WIRE / 2 + M1_B > second_p.y0 + CNT_C - M1_C1 + 1e-6
    y_high = second_p.straps('Y', y_wire - WIRE / 2)
    gate_contacts(d, second_p, 'AN', 1, p_low - CNT_A / 2, from: an_high.x0)
    wire(d, y_low.x0, y_high.last.x1, y_wire)
    d.box('pSD', second_p.x0 - PSD_C, second_p.y0 - PSD_I1, second_p.x1 + PSD_C, second_p.y1 + PSD_I1)

    # AN jumper over the VDD rail, straight up
    an_x = first_n.diffusion('AN')[:x]
    an_via = snap(n_top - 0.6)
    via(d, an_x, an_via)
    via(d, an_x, snap(rows['p_y0'] + 0.2))
    metal2_path(d, [[an_x, an_via], [an_x, rows['p_y0'] + 0.2]])

    # VDDH from the source and tie up to the piece
    via(d, vddh_x, vddh_y)
    metal2_path(d, [[vddh_x, vddh_y], [vddh_x, t['vddh']['y']]])

    # frame
    oxide = t['thick_oxide']
    band_right_edge = snap(second_p.x0 - NW_C1)
    sites = ((second_p.x1 + TGO_A + oxide['edge_clearance']) / t['site']['width'] - 1e-6).ceil
    width = snap(sites * t['site']['width'])
    Frame.new(d, sites, band_left: band_left, band_right: snap(width - band_right_edge))
    d.box('NWell', snap(p_x - NW_C1), snap(rows['p_y0'] - NW_C1), well_x1,
          snap([first_p.y1, tie.y1].max + NW_C1))
    piece = vddh_piece(d, [vddh_x], width)
    d.box('ThickGateOx', oxide['edge_clearance'], oxide['y0'], width - oxide['edge_clearance'], oxide['y1'])

    # labels
    d.label('Metal1.text', 'A', a_track, low)
    d.label('Metal1.text', 'Y', y_low.cx, y_low.cy)
    d.label('Metal1.text', 'VDD', width / 2, vdd_y)
    t['rails']['vss_y'].each { |y| d.label('Metal1.text', 'VSS', width / 2, y) }
    d.label('Metal2.text', 'VDDH', piece.cx, piece.cy)
    d
  end
end

Estuary.main(:lsdn)
