require_relative 'devices'

module Blade
  # Footed domino gate with a parallel pull-down network, split keeper and output inverter.
  #
  # NMOS band: VSS [CLK] F [A] X [B] F [C] X [D] F [Y] X, then a free column for the poly that ties MKP2's gate
  # to VSS, then MINVN. PMOS band: MPRE on the CLK poly, the keeper strip X [Y] K [VSS] VDD running into MINVP.
  # X runs on Metal1 above the NMOS strip, up a column from its last node and along the bottom of the PMOS band.
  # MKN's gate poly rises to MKP1's gate contact, which Y reaches along the PMOS band.
  module Domino
    X_BUS_Y = 1860
    F_BUS_Y = 520
    INPUT_CONTACT_Y = 2280
    PIN_LOW = 2120
    PIN_HIGH = 3085
    X_WIRE_Y = 3345
    Y_WIRE_Y = 3685
    MIDDLE_Y = 2850
    PMOS_CENTRE = 4075
    NMOS_BOTTOM = 620
    PIN_HALF = 105

    def self.dims(devices, name)
      entry = devices.fetch(name)
      [Blade.nm(entry.fetch('w')), Blade.nm(entry.fetch('l'))]
    end

    def self.draw_parallel(layout, name, sizes, inputs)
      devices = sizes.fetch('devices')
      keeper = sizes.fetch('keeper') || raise("#{name} has no keeper sizes")
      w_pdn, l_pdn = dims(devices, 'PDN')
      w_foot, l_foot = dims(devices, 'MFOOT')
      w_pre, l_pre = dims(devices, 'MPRE')
      w_invp, l_invp = dims(devices, 'MINVP')
      w_invn, l_invn = dims(devices, 'MINVN')
      w_mkn, l_mkn = dims(devices, 'MKN')
      w_kp1, l_kp1 = dims(keeper, 'MKP1')
      w_kp2, l_kp2 = dims(keeper, 'MKP2')
      raise "#{name}: the layout holds MKP1 up to 0.3 um wide, not #{w_kp1} nm" if w_kp1 > CONTACTED_ACTIV
      raise "#{name}: the layout holds MKP2 at 0.15 um wide only" if w_kp2 != w_kp1 && w_kp2 != ACTIV_MIN_WIDTH
      raise "#{name}: the foot and the pull-down devices must have one width" if w_foot != w_pdn
      [['MINVP', w_invp], ['MPRE', w_pre]].each do |device, width|
        raise "#{name}: #{device} is #{width} nm wide, and the PMOS band holds #{2 * (PMOS_GATE_HIGH - PMOS_CENTRE)} nm" if PMOS_CENTRE + width / 2 > PMOS_GATE_HIGH
      end

      # plan the x positions on a scratch canvas, then draw on the real one
      parts = pdn_parts(inputs, w_pdn, l_pdn, l_foot, w_mkn, l_mkn)
      y_pdn = NMOS_BOTTOM + w_pdn / 2
      nmos_right = Blade.probe(parts, y_pdn)[:right] + ACTIV_EDGE
      drop_left = nmos_right + POLY_TO_ACTIV
      kp_parts = keeper_parts(w_kp1, l_kp1, w_kp2, l_kp2, w_invp, l_invp)
      kp_probe = Blade.probe(kp_parts, PMOS_CENTRE)
      mkp2 = kp_probe[:gates][1]
      keeper_x0 = drop_left - mkp2[:x1]
      invp_gate = kp_probe[:gates][2]
      n_parts = [[:node, 'VSS', true], [:gate, 'X', w_invn, l_invn], [:node, 'Y', true]]
      n_probe = Blade.probe(n_parts, NMOS_BOTTOM + w_invn / 2)
      invn_x0 = keeper_x0 + invp_gate[:x1] - n_probe[:gates][0][:x1]
      raise "#{name}: MINVN would overlap the poly of MKP2's gate" if invn_x0 < drop_left + GATE_MIN_LENGTH + POLY_TO_ACTIV
      right = keeper_x0 + kp_probe[:right] + ACTIV_EDGE
      sites = (right + SITE_WIDTH - 1) / SITE_WIDTH

      canvas = Canvas.new(layout, name, sites)
      canvas.frame

      # NMOS pull-down strip with the foot at its left end
      pdn = canvas.strip(ACTIV_EDGE, y_pdn, parts)
      x_nodes = pdn[:nodes].select { |node| node[:net] == 'X' }
      f_nodes = pdn[:nodes].select { |node| node[:net] == 'F' }
      vss = pdn[:nodes].first[:metal]
      canvas.box(:metal1, vss[0], 0, vss[2], vss[3])

      # F bus under the strip
      f_left = f_nodes.first[:xc] - CONT_SIZE / 2
      f_right = f_nodes.last[:xc] + CONT_SIZE / 2
      canvas.box(:metal1, f_left, F_BUS_Y - METAL1_WIDTH / 2, f_right, F_BUS_Y + METAL1_WIDTH / 2)
      f_nodes.each { |node| canvas.box(:metal1, node[:metal][0], F_BUS_Y, node[:metal][2], node[:metal][3]) }

      # input gates up to their contacts, and pins on the nearest Metal2 tracks
      mkn = pdn[:gates].last
      pdn[:gates][0...-1].each do |gate|
        centre = (gate[:x1] + gate[:x2]) / 2
        canvas.poly_line(gate[:x1], gate[:x2], y_pdn, INPUT_CONTACT_Y) unless gate[:net] == 'CLK'
        canvas.poly_contact(centre, INPUT_CONTACT_Y)
        track = Blade.track_x(((centre - TRACK_OFFSET_X).to_f / TRACK_PITCH_X).round)
        left = [centre - CONT_SIZE / 2, track - PIN_HALF].min
        right_edge = [centre + CONT_SIZE / 2, track + PIN_HALF].max
        canvas.pin(:metal1, gate[:net], left, PIN_LOW, right_edge, PIN_HIGH)
      end

      # X bus over the strip, up a column from the X node at its right end
      x_column = x_nodes.last[:xc]
      x_nodes.each { |node| canvas.box(:metal1, node[:metal][0], node[:metal][1], node[:metal][2], X_BUS_Y) }
      canvas.wire(x_nodes.first[:xc], X_BUS_Y, x_column, X_BUS_Y)
      canvas.wire(x_column, X_BUS_Y, x_column, X_WIRE_Y)

      # keeper strip running into MINVP
      kp = canvas.strip(keeper_x0, PMOS_CENTRE, kp_parts)
      mkp1, mkp2, invp = kp[:gates]
      x_kp, _k, vdd_kp, y_kp = kp[:nodes]
      raise "#{name}: MKN's gate does not reach MKP1's gate contact" unless mkp1[:x2] - 2 * (CONT_SIZE / 2 + CONT_IN_POLY) < mkn[:x2]
      canvas.box(:metal1, vdd_kp[:metal][0], vdd_kp[:metal][1], vdd_kp[:metal][2], ROW_HEIGHT)

      # MKP2's gate down a free column to a contact beside the VSS rail
      pad_x = drop_left + CONT_SIZE / 2 + CONT_IN_POLY
      pad_y = NMOS_BOTTOM - POLY_CONT_TO_ACTIV - CONT_SIZE / 2
      canvas.poly_line(drop_left, drop_left + GATE_MIN_LENGTH, pad_y, PMOS_CENTRE)
      canvas.poly_line(mkp2[:x1], mkp2[:x2], PMOS_CENTRE - w_kp2 / 2 - POLY_ENDCAP, PMOS_CENTRE)
      canvas.poly_contact(pad_x, pad_y)

      # precharge device on the CLK poly
      clk = pdn[:gates].first
      pre_parts = [[:node, 'VDD', true], [:gate, 'CLK', w_pre, l_pre], [:node, 'X', true]]
      pre_probe = Blade.probe(pre_parts, PMOS_CENTRE)
      pre = canvas.strip(clk[:x1] - pre_probe[:gates][0][:x1], PMOS_CENTRE, pre_parts)
      raise "#{name}: MPRE reaches past the cell's left edge" if clk[:x1] - pre_probe[:gates][0][:x1] < ACTIV_EDGE
      canvas.poly_line(clk[:x1], clk[:x2], y_pdn, PMOS_CENTRE)
      canvas.box(:metal1, pre[:nodes][0][:metal][0], pre[:nodes][0][:metal][1], pre[:nodes][0][:metal][2], ROW_HEIGHT)
      pre_x = pre[:nodes][1][:metal]
      canvas.box(:metal1, pre_x[0], X_WIRE_Y, pre_x[2], pre_x[3])

      # X along the bottom of the PMOS band, and across to the keeper
      canvas.wire(pre[:nodes][1][:xc], X_WIRE_Y, x_column, X_WIRE_Y)
      canvas.wire(pre[:nodes][1][:xc], PMOS_CENTRE, x_kp[:xc], PMOS_CENTRE)

      # MINVN under MINVP on one X poly
      invn = canvas.strip(invn_x0, NMOS_BOTTOM + w_invn / 2, n_parts)
      raise "#{name}: MINVN and MINVP gates do not line up" unless invn[:gates][0][:x1] == invp[:x1]
      link = invp[:x1] + [l_invn, l_invp].min
      canvas.poly_line(invp[:x1], link, invn[:yc] + w_invn / 2 + POLY_ENDCAP, PMOS_CENTRE - w_invp / 2 - POLY_ENDCAP)
      nvss = invn[:nodes][0][:metal]
      canvas.box(:metal1, [nvss[0], pad_x - CONT_SIZE / 2].min, 0, nvss[2], nvss[3])
      canvas.box(:metal1, pad_x - CONT_SIZE / 2, 0, pad_x + CONT_SIZE / 2, pad_y + CONT_SIZE / 2 + METAL1_ENDCAP)

      # X into the inverter gate at mid-height
      x_contact = invp[:x1] - CONT_IN_POLY - CONT_SIZE / 2 + GATE_MIN_LENGTH / 2
      canvas.poly_contact(x_contact, MIDDLE_Y)
      canvas.poly_line(x_contact, invp[:x2], MIDDLE_Y - GATE_MIN_LENGTH / 2, MIDDLE_Y + GATE_MIN_LENGTH / 2)
      canvas.wire(x_column, MIDDLE_Y, x_contact, MIDDLE_Y)

      # Y: inverter drains, MKP1's gate, and the pin
      y_low = invn[:nodes][1][:metal]
      y_high = y_kp[:metal]
      track = Blade.track_x(((y_high[0] + y_high[2]) / 2 - TRACK_OFFSET_X + TRACK_PITCH_X / 2) / TRACK_PITCH_X)
      canvas.pin(:metal1, 'Y', [y_low[0], track - PIN_HALF].min, y_low[1], [y_high[2], track + PIN_HALF].max, y_high[3])
      gate_pad = mkp1[:x2] - CONT_IN_POLY - CONT_SIZE / 2
      canvas.poly_line(mkp1[:x1], mkp1[:x2], Y_WIRE_Y, PMOS_CENTRE)
      canvas.poly_contact(gate_pad, Y_WIRE_Y, metal_x: METAL1_ENDCAP, metal_y: 0)
      canvas.poly_line(mkn[:x1], mkn[:x2], y_pdn, Y_WIRE_Y)
      canvas.wire(gate_pad, Y_WIRE_Y, y_high[0], Y_WIRE_Y)
      canvas
    end

    def self.pdn_parts(inputs, w_pdn, l_pdn, l_foot, w_mkn, l_mkn)
      x_range = [NMOS_BOTTOM + 210, NMOS_BOTTOM + w_pdn - CONT_IN_ACTIV]
      f_range = [NMOS_BOTTOM + CONT_IN_ACTIV, NMOS_BOTTOM + w_pdn - 70 - 0]
      parts = [[:node, 'VSS', true], [:gate, 'CLK', w_pdn, l_foot], [:node, 'F', true, f_range]]
      inputs.each_with_index do |input, index|
        parts << [:gate, input, w_pdn, l_pdn]
        parts << (index.even? ? [:node, 'X', true, x_range] : [:node, 'F', true, f_range])
      end
      raise 'a parallel network with an even number of inputs ends on F, where MKN starts' unless parts.last[1] == 'F'

      parts + [[:gate, 'Y', w_mkn, l_mkn], [:node, 'X', true]]
    end

    def self.keeper_parts(w_kp1, l_kp1, w_kp2, l_kp2, w_invp, l_invp)
      vdd_range = [Y_WIRE_Y + METAL1_WIDTH / 2 + METAL1_SPACE + METAL1_ENDCAP, PMOS_GATE_HIGH]
      [[:node, 'X', true], [:gate, 'Y', w_kp1, l_kp1], [:node, 'K', false], [:gate, 'VSS', w_kp2, l_kp2],
       [:node, 'VDD', true, vdd_range], [:gate, 'X', w_invp, l_invp], [:node, 'Y', true]]
    end
  end
end
