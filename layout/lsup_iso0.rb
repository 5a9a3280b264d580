# LSUP_ISO0 generator

require_relative 'shifter'
require_relative 'isolation'

module Estuary
  # Cross-coupled shifter behind the isolation gate. AD drives the input pair's first gate
  # and AN its second, so ISO high holds X up and Y low.
  def self.lsup_iso0(cell, devices)
    d = Drawing.new(cell)
    g = guides
    low, n_top = g.low, g.n_top
    devices.each_value { |device| fit(cell, device, device.slot) }

    # isolation gate on the left, its NWell in the left band
    gate = iso_gate(d, cell, devices, 'AD')
    band_left = snap(gate.p_x1 + NW_C)

    # AD leaves its strap on Metal2 and comes down right of the gate, clear of the bottom
    # rail's keep-out band; AN climbs beside it to n_top
    keep_out = template['rail_keep_out']['half_width']
    ad_x = snap(gate.an_x + M1_B + STRAP / 2)
    ad_via = snap(keep_out + V1_A / 2 + M2_C1)
    via(d, gate.out_x, gate.out_y)
    via(d, ad_x, ad_via)
    metal2_path(d, [[gate.out_x, gate.out_y], [ad_x, gate.out_y], [ad_x, ad_via]])
    d.box('Metal1', ad_x - STRAP / 2, low - WIRE / 2, ad_x + STRAP / 2, ad_via)
    an_x = snap(ad_x + STRAP + M1_B)
    wire(d, gate.an_x - STRAP / 2, an_x + STRAP / 2, gate.an_y)
    d.box('Metal1', an_x - STRAP / 2, gate.an_y, an_x + STRAP / 2, n_top)

    # the shifter, its pair clear of the AN riser
    n_x = [band_left + NW_D1, gate.x1 + TGO_B + TGO_A, an_x + STRAP / 2 + M1_B - CNT_C - CNT_A / 2 + STRAP / 2].max
    stage = shifter(d, cell, devices, n_x: n_x, band_left: band_left, tgo_x0: gate.x1 + TGO_B, true_net: 'AD')
    wire(d, ad_x - STRAP / 2, stage.true_pad.x1, low)
    wire(d, an_x - STRAP / 2, stage.comp_pad.x1, n_top)
    d
  end
end

Estuary.main(:lsup_iso0)
