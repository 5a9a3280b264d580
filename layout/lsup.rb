# LSUP generator

require_relative 'shifter'

module Estuary
  # Cross-coupled shifter. The thin input inverter stands in the left band, the input pair
  # and the output NMOS in the lower row, the loads and the output PMOS in the 3.3 V well.
  def self.lsup(cell, devices)
    t = template
    d = Drawing.new(cell)
    rows, band = t['rows'], t['nwell_1v2']
    g = guides
    rail_top, vdd_bottom = g.rail_top, g.vdd_bottom
    low, n_top, above_low = g.low, g.n_top, g.above_low

    # check the sizes against the slots
    mni, mpi = devices.values_at(*%w[MNI MPI])
    devices.each_value { |device| fit(cell, device, device.slot) }
    [mni, mpi].each { |device| raise "#{cell}: #{device.name} is drawn with one finger" unless device.nf == 1 }

    # input inverter, thin oxide, sources on the left
    inv = t['input_inverter']
    inv_n_y0 = lifted(rows['n_y0'], above_low - CNT_C, band['y0'] - NW_D, mni.w)
    inv_n = Chain.new(d, inv['x0'], inv_n_y0, mni.w, mni.l, %w[VSS A AN], contacts: { 1 => [above_low, nil] })
    inv_p = Chain.new(d, inv['x0'], inv['p_y1'] - mpi.w, mpi.w, mpi.l, %w[VDD A AN])
    poly_link(d, inv_n, inv_p, 'A')
    inv_n.strap('VSS', rail_top - 0.01)
    inv_p.strap('VDD', nil, vdd_bottom + 0.01)
    an_strap = inv_n.strap('AN', nil, n_top + WIRE / 2)
    inv_p.strap('AN', grow: :down)
    a_head = gate_contact(d, inv_n, 'A', -1, level: low - CNT_A / 2,
                          centre_x: inv_n.diffusion('VSS')[:x] + STRAP / 2 + M1_B + M1_C1 + CNT_A / 2)
    # pSD runs past the edge as the kit's does, so it merges with a neighbour's
    d.box('pSD', -t['psd']['overhang'], inv_p.y0 - PSD_I, inv_p.x1 + PSD_C, inv_p.y1 + PSD_I)
    band_left = snap(inv_p.x1 + NW_C)

    # A's pin stub stands on the first Metal2 track right of the inverter's AN strap
    a_track = track_x(an_strap.x1 + M1_B + STRAP / 2)

    # the shifter, with A and AN wired to its input pair
    n_x = [band_left + NW_D1, inv_n.x1 + TGO_B + TGO_A, a_track + STRAP + M1_B - CNT_C - CNT_A / 2].max
    stage = shifter(d, cell, devices, n_x: n_x, band_left: band_left, tgo_x0: inv_n.x1 + TGO_B, true_net: 'A')
    a_wire = wire(d, a_head.x0, stage.true_pad.x1, low)
    pin_stub(d, a_wire, a_track)
    wire(d, an_strap.x0, stage.comp_pad.x1, n_top)
    d.label('Metal1.text', 'A', (a_head.x1 + stage.true_pad.x0) / 2, low)
    d
  end
end

Estuary.main(:lsup)
