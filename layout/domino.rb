require_relative 'devices'

module Blade
  # Footed domino gate with the split keeper or a standard one, on one NMOS strip and one PMOS strip.
  module Domino
    FAR = 4 * ROW_HEIGHT          # poly that runs on out of the strip
    ROW_END = CONT_IN_ACTIV + CONT_SIZE
    # the highest Y bus that passes under the VDD contacts of the PMOS strip's top row
    Y_BUS_CEILING = PMOS_GATE_HIGH - ROW_END - METAL1_ENDCAP - METAL1_SPACE - METAL1_WIDTH

    Plan = Struct.new(:top, :f_row, :x_row, :y_contact, :y_wire, :y_inside, :track, :pads, :pins, :clock_jog, :vss_jog,
                      :x_lane, :x_pad, :x_pad_metal, :pmos_low, :y_bus, keyword_init: true)

    def self.dims(devices, name)
      entry = devices.fetch(name)
      [Blade.nm(entry.fetch('w')), Blade.nm(entry.fetch('l'))]
    end

    # PULL-DOWN NETWORKS
    # Both start Y [MINVN] VSS [CLK] F: the inverter shares VSS with the foot.

    # Y [MINVN] VSS [CLK] F [A] X [B] F ... [MKN] X: MKN ends the strip, at its top.
    def self.parallel_network(inputs, pdn, mkn)
      parts = []
      inputs.each_with_index { |input, index| parts += [[:gate, input, *pdn], [:node, index.even? ? 'X' : 'F']] }
      raise ArgumentError, 'a parallel network with an even number of inputs ends on F, where MKN starts' unless parts.last[1] == 'F'

      parts + [[:gate, 'Y', *mkn, :top], [:node, 'X']]
    end

    # Y [MINVN] VSS [CLK] F [B] N1 [A] X [MKN] F: the last input sits on F and the first on X, and MKN closes the
    # loop back to F at the bottom of the strip. The F row joins both ends of the stack.
    def self.series_network(inputs, pdn, mkn)
      parts = []
      inputs.each_with_index.reverse_each { |input, index| parts += [[:gate, input, *pdn], [:node, index.zero? ? 'X' : "N#{index}"]] }
      parts + [[:gate, 'Y', *mkn], [:node, 'F']]
    end

    def self.draw_parallel(layout, name, sizes, inputs, form = :split)
      draw_network(layout, name, sizes, form) { |pdn, mkn| parallel_network(inputs, pdn, mkn) }
    end

    def self.draw_series(layout, name, sizes, inputs, form = :split)
      draw_network(layout, name, sizes, form) { |pdn, mkn| series_network(inputs, pdn, mkn) }
    end

    # KEEPER DEVICES
    # form :split is MKP1 (gate Y) over MKP2 (gate VSS), :standard the single MKP (gate Y).
    KEEPERS = { split: %w[MKP1 MKP2], standard: %w[MKP] }.freeze

    def self.keeper_dims(name, keeper, form)
      wanted = KEEPERS.fetch(form)
      held = keeper.is_a?(Hash) ? keeper.keys.sort.join(', ') : keeper.inspect
      raise "#{name} carries the #{form} keeper (#{wanted.join(', ')}), and its keeper sizes hold #{held}" unless
        keeper.is_a?(Hash) && wanted.all? { |device| keeper[device].is_a?(Hash) } && (keeper.keys & KEEPERS.values.flatten).sort == wanted.sort

      wanted.to_h { |device| [device, dims(keeper, device)] }
    end

    def self.draw_network(layout, name, sizes, form)
      devices = sizes.fetch('devices')
      keeper = sizes.fetch('keeper') || raise("#{name} has no keeper sizes")
      keeper = keeper_dims(name, keeper, form)
      raise "#{name}: the foot and the pull-down devices must have one width" if dims(devices, 'MFOOT')[0] != dims(devices, 'PDN')[0]

      head = [[:node, 'Y'], [:gate, 'X', *dims(devices, 'MINVN')], [:node, 'VSS'], [:gate, 'CLK', *dims(devices, 'MFOOT')], [:node, 'F']]
      draw(layout, name, devices, keeper, head + yield(dims(devices, 'PDN'), dims(devices, 'MKN')))
    end

    # PLAN IN Y

    def self.plan(top)
      f_row = [NMOS_GATE_LOW + CONT_IN_ACTIV, NMOS_GATE_LOW + ROW_END]
      x_row = [top - ROW_END, top - CONT_IN_ACTIV]

      # Y runs between the F and X rows where MKN's Y contact fits under MKN's drain, and over the strip otherwise.
      # Inside, its pad on MKN's poly keeps Gat.d from the pads of the F row.
      inside = f_row[1] + CONT_IN_ACTIV + POLY_TO_ACTIV + CONT_IN_POLY
      y_inside = inside + CONT_SIZE + METAL1_SPACE <= x_row[0] && inside + CONT_SIZE + POLY_CONT_TO_ACTIV <= top - CONTACTED_ACTIV
      low = y_inside ? inside : top + POLY_CONT_TO_ACTIV
      y_contact = [low, low + CONT_SIZE]
      below = y_inside ? x_row[1] : y_contact[1]

      track = TRACK_PITCH_Y
      pad_floor = y_inside ? top + POLY_TO_ACTIV : y_contact[1] + CONT_IN_POLY + POLY_SPACE
      track += TRACK_PITCH_Y until track - PIN_END >= below + METAL1_SPACE && track - CONT_SIZE / 2 >= top + POLY_CONT_TO_ACTIV &&
                                   track - POLY_PAD / 2 >= pad_floor
      pads = [track - POLY_PAD / 2, track + POLY_PAD / 2]
      pins = [track - PIN_END, track + TRACK_PITCH_Y + PIN_END]
      # Over the strip, Y runs about midway between the X row and the pins, and drops to its contact. Y couples to X
      # below it and to the pins above, and of the heights tried in the kit comparison bench this one was fastest.
      high = pins[0] - METAL1_SPACE - METAL1_WIDTH
      mid = [Blade.snap((y_contact[0] + high) / 2), y_contact[1] + METAL1_SPACE].max
      y_wire = y_inside || mid > high ? y_contact : [mid, mid + METAL1_WIDTH]
      clock_jog = [pads[1] + POLY_SPACE, pads[1] + POLY_SPACE + GATE_MIN_LENGTH]
      vss_jog = [clock_jog[1] + POLY_SPACE, clock_jog[1] + POLY_SPACE + GATE_MIN_LENGTH]
      x_lane = [pins[1] + METAL1_SPACE, pins[1] + METAL1_SPACE + METAL1_WIDTH]
      x_pad = [x_lane[0] - CONT_IN_POLY, x_lane[1] + CONT_IN_POLY]
      x_pad_metal = [x_lane[0] - METAL1_ENDCAP, x_lane[1] + METAL1_ENDCAP]

      # MINVP's Activ clears the X pad, and its lowest Y contacts clear the X lane
      pmos_low = [PMOS_GATE_LOW, x_pad[1] + POLY_TO_ACTIV, x_lane[1] + METAL1_SPACE + METAL1_ENDCAP - CONT_IN_ACTIV,
                  clock_jog[1] + POLY_SPACE + POLY_ENDCAP].max
      y_bus_low = [x_pad_metal[1] + METAL1_SPACE, [pmos_low + CONT_IN_ACTIV, Y_BUS_CEILING].min].max
      Plan.new(top: top, f_row: f_row, x_row: x_row, y_contact: y_contact, y_wire: y_wire, y_inside: y_inside, track: track, pads: pads,
               pins: pins, clock_jog: clock_jog, vss_jog: vss_jog, x_lane: x_lane, x_pad: x_pad, x_pad_metal: x_pad_metal,
               pmos_low: pmos_low, y_bus: [y_bus_low, y_bus_low + METAL1_WIDTH])
    end

    # NODES AND GATES

    # The NMOS strip as Gate and Node parts. Every channel but MKN's starts on the lower gate edge.
    def self.nmos_parts(items, plan)
      gates = items.each_with_index.map do |item, index|
        next unless item[0] == :gate

        _, net, w, l, align = item
        low = align == :top ? plan.top - w : NMOS_GATE_LOW
        poly_low = align == :top && plan.y_inside ? plan.y_contact[0] - CONT_IN_POLY : low - POLY_ENDCAP
        [index, Gate.new(net: net, w: w, l: l, low: low, poly_low: poly_low, poly_high: FAR)]
      end.compact.to_h
      keep_below = plan.y_contact[0] - METAL1_SPACE
      items.each_with_index.map do |item, index|
        next gates[index] if item[0] == :gate

        neighbours = [gates[index - 1], gates[index + 1]].compact
        Node.new(net: item[1], **nmos_contacts(item[1], neighbours, plan, keep_below))
      end
    end

    def self.nmos_contacts(net, neighbours, plan, keep_below)
      low = neighbours.map(&:low).max
      high = neighbours.map(&:high).min
      case net
      when 'F'
        reach = plan.y_inside ? keep_below : plan.x_row[0] - METAL1_SPACE
        # keep the pad clear of a neighbour's poly where that saves the notch
        neighbours.reject { |gate| gate.covers?(plan.f_row[0] - CONT_IN_ACTIV, plan.f_row[1] + CONT_IN_ACTIV) }.each do |gate|
          clear = gate.poly_low - POLY_TO_ACTIV - CONT_IN_ACTIV
          reach = [reach, clear].min if clear >= plan.f_row[1]
        end
        Blade.bus_column(plan.f_row[0], reach, 1)
      when 'X'
        return { span: plan.x_row, ends: [] } if neighbours.map(&:w).max < CONTACTED_ACTIV

        Blade.bus_column(plan.x_row[1], (plan.y_inside ? plan.y_contact[1] : plan.f_row[1]) + METAL1_SPACE, -1)
      when 'VSS'
        # the column runs down into the rail, and Metal1 covers its contacts sideways
        { span: Blade.column(low + CONT_IN_ACTIV, [high - CONT_IN_ACTIV, keep_below].min, 1, false), ends: %i[side] }
      when 'Y'
        { span: [low + CONT_IN_ACTIV, high - CONT_IN_ACTIV] }
      else
        { span: nil }   # inner node of a series stack
      end
    end

    # The PMOS strip: MINVP fingers, MPRE, then MKP1 and MKP2 or the single MKP, every channel ending on the upper
    # gate edge.
    def self.pmos_parts(fingers, l_invp, pre, keeper, plan)
      nets = fingers.size.odd? ? %w[Y VDD] : %w[VDD Y]
      items = [[:node, nets[0]]]
      fingers.each_with_index { |w, index| items += [[:gate, 'X', w, l_invp], [:node, nets[(index + 1) % 2]]] }
      items += [[:gate, 'CLK', *pre], [:node, 'X']]
      items += if keeper.key?('MKP')
                 [[:gate, 'Y', *keeper['MKP']], [:node, 'VDD']]
               else
                 [[:gate, 'Y', *keeper['MKP1']], [:node, 'K'], [:gate, 'VSS', *keeper['MKP2']], [:node, 'VDD']]
               end
      gates = items.each_with_index.map do |item, index|
        next unless item[0] == :gate

        low = PMOS_GATE_HIGH - item[2]
        [index, Gate.new(net: item[1], w: item[2], l: item[3], low: low, poly_low: -FAR, poly_high: PMOS_GATE_HIGH + POLY_ENDCAP)]
      end.compact.to_h
      top = PMOS_GATE_HIGH - CONT_IN_ACTIV
      items.each_with_index.map do |item, index|
        next gates[index] if item[0] == :gate

        neighbours = [gates[index - 1], gates[index + 1]].compact
        # MPRE's drain takes its contacts within MPRE's channel
        low = item[1] == 'X' ? gates[index - 1].low : neighbours.map(&:low).max
        low = PMOS_GATE_HIGH - CONTACTED_ACTIV if PMOS_GATE_HIGH - low < CONTACTED_ACTIV
        floor = low + CONT_IN_ACTIV - METAL1_ENDCAP
        floor = [floor, plan.y_bus[1] + METAL1_SPACE].max if fingers.size > 1
        span = case item[1]
               when 'K' then nil
               when 'VDD' then Blade.column(top, floor, -1, true)
               else [low + CONT_IN_ACTIV, top]
               end
        Node.new(net: item[1], span: span)
      end
    end

    # Widths of the fingers of a device, each at most reach, adding up to w on the 5 nm grid.
    def self.fingers(w, reach)
      count = (w + reach - 1) / reach
      base = w / count / GRID * GRID
      extra = (w - base * count) / GRID
      Array.new(count) { |index| base + (index < extra ? GRID : 0) }
    end

    # DRAWING

    def self.draw(layout, name, devices, keeper, nmos_items)
      w_pre, l_pre = pre = dims(devices, 'MPRE')
      w_invp, l_invp = dims(devices, 'MINVP')
      net_height = nmos_items.select { |item| item[0] == :gate && item[4] != :top && item[1] != 'X' }.map { |item| item[2] }.max
      plan = plan(NMOS_GATE_LOW + net_height)
      if plan.y_bus[0] > Y_BUS_CEILING
        widest = net_height.step(0, -GRID).find { |height| plan(NMOS_GATE_LOW + height).y_bus[0] <= Y_BUS_CEILING }
        raise "#{name}: a pull-down network #{net_height} nm wide leaves no room for the PMOS wiring (the widest that fits is #{widest} nm)"
      end
      raise "#{name}: the pull-down network reaches past the NMOS band (NW.d)" if plan.top > NMOS_GATE_HIGH

      [['MPRE', w_pre], *keeper.map { |device, (width, _)| [device, width] }].each do |device, width|
        floor = [PMOS_GATE_LOW, plan.clock_jog[1] + POLY_TO_ACTIV].max
        raise "#{name}: #{device} is #{width} nm wide and the PMOS band holds #{PMOS_GATE_HIGH - floor} nm" if PMOS_GATE_HIGH - width < floor
      end
      if (kp2 = keeper['MKP2']) && PMOS_GATE_HIGH - [kp2[0], CONTACTED_ACTIV].max < plan.vss_jog[1] + POLY_TO_ACTIV
        raise "#{name}: MKP2 is #{kp2[0]} nm wide and its jog to VSS needs room under it"
      end

      nmos = nmos_parts(nmos_items, plan)
      pmos = pmos_parts(fingers(w_invp, PMOS_GATE_HIGH - plan.pmos_low), l_invp, pre, keeper, plan)
      route = route(name, plan, nmos, pmos)
      canvas = Canvas.new(layout, name, route.sites)
      canvas.frame
      nmos_row = canvas.row(NMOS_ACTIV_EDGE, nmos)
      pmos_row = canvas.row(ACTIV_EDGE, pmos)
      route.draw(canvas, nmos_row, pmos_row)
      canvas
    end

    # The X pad's centre, clear of the Y pin and of the first PMOS node where that node is Y (M1.b).
    def self.x_pad_centre(pmos_row)
      first = pmos_row[:nodes].first
      y_pin_right = Blade.track_x(0) + PIN_HALF_WIDTH
      y_metal_right = first[:node].net == 'Y' ? [y_pin_right, first[:xc] + CONT_SIZE / 2].max : y_pin_right
      y_metal_right + METAL1_SPACE + CONT_SIZE / 2
    end

    # Where MPRE is taller than a single MINVP finger, the Activ of its source reaches below the X pad. That Activ
    # steps down only past the pad (Gat.d) and its contact (Cnt.e), and the node widens so that the step keeps
    # MPRE's source extension (Act.c).
    def self.clear_x_pad(plan, pmos)
      placed = Blade.place_row(ACTIV_EDGE, pmos)
      pad_x = x_pad_centre(placed)
      contact_top = (plan.x_lane[0] + plan.x_lane[1]) / 2 + CONT_SIZE / 2
      floor = [plan.x_pad[1] + POLY_TO_ACTIV, contact_top + POLY_CONT_TO_ACTIV].max
      clear_x = [pad_x + POLY_PAD / 2 + POLY_TO_ACTIV, pad_x + CONT_SIZE / 2 + POLY_CONT_TO_ACTIV].max
      placed[:nodes].each do |node|
        next unless node[:left] && node[:right] && node[:right].low < floor && node[:x1] + POLY_TO_ACTIV < clear_x

        node[:node].setback = clear_x - node[:x1]
        node[:node].widening = [clear_x + SOURCE_DRAIN_EXTENSION - node[:x2], 0].max
      end
    end

    # The wiring for the least widening of F past the foot, in grid steps up to one track pitch, that it accepts.
    # The pads of a series stack lie one track pitch apart, so the widening sets their offset from the tracks.
    def self.route(name, plan, nmos, pmos)
      clear_x_pad(plan, pmos)
      pmos_row = Blade.place_row(ACTIV_EDGE, pmos)
      pre = pmos_row[:gates].find { |gate| gate[:gate].net == 'CLK' }
      feed = nmos.index { |part| part.is_a?(Node) && part.net == 'F' }
      before_mkn = nmos.index { |part| part.is_a?(Gate) && part.net == 'Y' } - 1
      first_error = nil
      (0...TRACK_PITCH_X).step(GRID) do |widening|
        nmos[feed].widening = widening
        nmos[before_mkn].widening = 0
        mkn = Blade.place_row(NMOS_ACTIV_EDGE, nmos)[:gates].find { |gate| gate[:gate].net == 'Y' }
        # MKN stays right of MPRE, so that the jog that takes Y to MKP1 clears the CLK jog
        nmos[before_mkn].widening = [pre[:x2] + POLY_SPACE - mkn[:x1], 0].max
        return Route.new(name, plan, Blade.place_row(NMOS_ACTIV_EDGE, nmos), pmos_row)
      rescue RuntimeError => error
        first_error ||= error
      end
      raise first_error
    end

    # The wiring of a domino cell, from the placed strips.
    class Route
      attr_reader :sites

      def initialize(name, plan, nmos_row, pmos_row)
        @name = name
        @plan = plan
        @nmos_row = nmos_row
        @pmos_row = pmos_row
        nmos_gates = nmos_row[:gates]
        @invn = nmos_gates.find { |gate| gate[:gate].net == 'X' }
        @foot = nmos_gates.find { |gate| gate[:gate].net == 'CLK' }
        @mkn = nmos_gates.find { |gate| gate[:gate].net == 'Y' }
        @inputs = nmos_gates - [@invn, @foot, @mkn]
        pmos_gates = pmos_row[:gates]
        @fingers = pmos_gates.select { |gate| gate[:gate].net == 'X' }
        @pre = pmos_gates.find { |gate| gate[:gate].net == 'CLK' }
        # MKP1, or MKP in a standard keeper; MKP2 is missing there
        @kp1 = pmos_gates.find { |gate| gate[:gate].net == 'Y' }
        @kp2 = pmos_gates.find { |gate| gate[:gate].net == 'VSS' }
        # X rises to the X lane over the node after MKN, which ends the strip clear of the input pins
        @link_node = nmos_row[:nodes].last
        place
      end

      def fail(message)
        raise "#{@name}: #{message}"
      end

      # X POSITIONS

      def place
        @y_pin = [Blade.track_x(0) - PIN_HALF_WIDTH, Blade.track_x(0) + PIN_HALF_WIDTH]
        @x_pad_x = Domino.x_pad_centre(@pmos_row)
        pad_left = @x_pad_x - POLY_PAD / 2
        fail 'the X pad misses the inverter gates' if pad_left >= @invn[:x2] || pad_left >= @fingers.first[:x2]
        next_poly = @pmos_row[:gates][1][:x1]
        fail 'the X pad crowds the next PMOS gate' if @x_pad_x + POLY_PAD / 2 + POLY_SPACE > next_poly

        # pins on the tracks nearest their gates, pads kept from the poly lines beside them
        rising = [@invn, @foot, *@inputs, @mkn].sort_by { |gate| gate[:x1] }
        @pins = []
        ([@foot] + @inputs.sort_by { |gate| gate[:x1] }).each do |gate|
          index = rising.index(gate)
          window = [rising[index - 1][:x2] + POLY_SPACE + POLY_PAD / 2, rising[index + 1][:x1] - POLY_SPACE - POLY_PAD / 2]
          centre = (gate[:x1] + gate[:x2]) / 2
          window = [[window[0], centre - POLY_PAD / 2].max, [window[1], centre + POLY_PAD / 2].min]
          @pins << pin_for(gate, window)
        end

        # MKN's Y contact: inside a tall strip past MKN's channel, beside MKN's poly over a short one
        if @plan.y_inside
          @y_contact_x = @mkn[:x1] + POLY_PAD / 2
        else
          before = @nmos_row[:gates][@nmos_row[:gates].index(@mkn) - 1]
          # past a widened node the pad stays on MKN's poly, up to the middle of its line
          @y_contact_x = [before[:x2] + POLY_SPACE + POLY_PAD / 2, @mkn[:x1] + GATE_MIN_LENGTH / 2 - POLY_PAD / 2].max
        end
        @x_link = @link_node[:xc]
        fail "MKN's Y contact crowds the X link" if !@plan.y_inside && @y_contact_x + CONT_SIZE / 2 + METAL1_ENDCAP + METAL1_SPACE > @x_link - CONT_SIZE / 2
        fail 'the last input pin crowds the X link' if @pins.last[:metal][1] + METAL1_SPACE > @x_link - CONT_SIZE / 2

        y_pad_right = @plan.y_inside ? @mkn[:x1] + POLY_PAD : @y_contact_x + POLY_PAD / 2
        width = @kp2 ? drop_width(y_pad_right) : standard_width(y_pad_right)
        @sites = (width + SITE_WIDTH - 1) / SITE_WIDTH
      end

      # The right edge of a cell with MKP2: its gate drops to VSS past the end of the NMOS strip and clear of the jog
      # that takes Y to MKP1.
      def drop_width(y_pad_right)
        drop_low = [@nmos_row[:right] + POLY_TO_ACTIV, [@mkn[:x2], @kp1[:x2]].max + POLY_SPACE, y_pad_right + POLY_SPACE]
        if @link_node[:node].net == 'F'
          # A strip that ends on F has Activ and the F row at the bottom, beside the VSS pad at the foot of the drop.
          pad_reach = POLY_PAD - GATE_MIN_LENGTH
          metal_reach = pad_reach - CONT_IN_POLY
          f_row_end = @link_node[:xc] + CONT_SIZE / 2 + METAL1_ENDCAP
          drop_low += [@nmos_row[:right] + POLY_TO_ACTIV + pad_reach, f_row_end + METAL1_SPACE + metal_reach]
        end
        @drop = drop_low.max
        fail 'MKP1 sits past the drop of MKP2' if @kp1[:x1] > @drop
        [@drop + GATE_MIN_LENGTH + POLY_EDGE, @pmos_row[:right] + ACTIV_EDGE, @x_link + CONT_SIZE / 2 + METAL1_EDGE].max
      end

      # The right edge of a cell with the single MKP, which ends at the farthest of its strips, poly and Metal1.
      def standard_width(y_pad_right)
        metal_right = [@x_link, @y_contact_x].max + CONT_SIZE / 2 + METAL1_ENDCAP   # M1.c1 past the last contacts
        [@nmos_row[:right] + NMOS_ACTIV_EDGE,                    # Act.b
         @pmos_row[:right] + ACTIV_EDGE,                         # pSD.c
         [@mkn[:x2], @kp1[:x2], y_pad_right].max + POLY_EDGE,   # Gat.b
         metal_right + METAL1_EDGE].max                          # M1.b
      end

      def pin_for(gate, window)
        fail "no room for the pad of #{gate[:gate].net}" if window[0] > window[1]

        centre = (window[0] + window[1]) / 2
        tracks = (0..@nmos_row[:right] / TRACK_PITCH_X).map { |index| Blade.track_x(index) }.sort_by { |x| (x - centre).abs }
        before = @pins.last
        tracks.each do |track|
          xc = track.clamp(*window)
          metal = [[xc - CONT_SIZE / 2, track - PIN_HALF_WIDTH].min, [xc + CONT_SIZE / 2, track + PIN_HALF_WIDTH].max]
          next if metal[1] - metal[0] > METAL1_WIDE
          next if metal[0] < (before ? before[:metal][1] : @y_pin[1]) + METAL1_SPACE
          next if before && xc - POLY_PAD / 2 < before[:xc] + POLY_PAD / 2 + POLY_SPACE

          return { gate: gate, xc: xc, metal: metal }
        end
        fail "no track for the pin of #{gate[:gate].net}"
      end

      # SHAPES

      # nmos_row and pmos_row: the strips as drawn, which carry their Metal1 boxes
      def draw(canvas, nmos_row, pmos_row)
        @nmos_row = nmos_row
        @pmos_row = pmos_row
        nmos_wiring(canvas)
        pmos_wiring(canvas)
        poly_routes(canvas)
        pins(canvas)
      end

      def nmos_wiring(canvas)
        nodes = @nmos_row[:nodes]
        vss = nodes.find { |node| node[:node].net == 'VSS' }
        canvas.box(:metal1, vss[:metal][0], 0, vss[:metal][2], vss[:metal][3])
        [['F', @plan.f_row], ['X', @plan.x_row]].each do |net, row|
          ends = nodes.select { |node| node[:node].net == net }.map { |node| node[:xc] }
          ends << @x_link if net == 'X'
          canvas.box(:metal1, ends.min - CONT_SIZE / 2 - METAL1_ENDCAP, row[0], ends.max + CONT_SIZE / 2 + METAL1_ENDCAP, row[1])
        end

        # Y from the inverter's drain to MKN's gate
        canvas.box(:metal1, @y_pin[0], @plan.y_wire[0], @y_contact_x + CONT_SIZE / 2, @plan.y_wire[1])
        canvas.box(:metal1, @y_contact_x - CONT_SIZE / 2, @plan.y_contact[0], @y_contact_x + CONT_SIZE / 2, @plan.y_wire[1])
        canvas.poly_contact(@y_contact_x, (@plan.y_contact[0] + @plan.y_contact[1]) / 2, metal_x: METAL1_ENDCAP, metal_y: 0)

        # X from the top row up to the X lane
        canvas.box(:metal1, @x_link - CONT_SIZE / 2, @plan.x_row[0], @x_link + CONT_SIZE / 2, @plan.x_lane[1])
      end

      def pmos_wiring(canvas)
        @pmos_row[:nodes].each do |node|
          metal = node[:metal]
          case node[:node].net
          when 'VDD' then canvas.box(:metal1, metal[0], metal[1], metal[2], ROW_HEIGHT)
          when 'X' then canvas.box(:metal1, metal[0], @plan.x_lane[0], metal[2], metal[3])
          when 'Y'
            canvas.box(:metal1, metal[0], @plan.y_bus[0], metal[2], metal[3]) if @fingers.size > 1
          end
        end
        y_nodes = @pmos_row[:nodes].select { |node| node[:node].net == 'Y' }
        canvas.box(:metal1, @y_pin[0], @plan.y_bus[0], y_nodes.last[:xc] + CONT_SIZE / 2, @plan.y_bus[1]) if @fingers.size > 1

        # X lane from the inverter gates to MPRE's drain and the X link
        canvas.box(:metal1, @x_pad_x - CONT_SIZE / 2, @plan.x_lane[0], @x_link + CONT_SIZE / 2, @plan.x_lane[1])
        canvas.box(:gatpoly, @x_pad_x - POLY_PAD / 2, @plan.x_pad[0], @x_pad_x + POLY_PAD / 2, @plan.x_pad[1])
        canvas.contact(@x_pad_x, (@plan.x_lane[0] + @plan.x_lane[1]) / 2)
        canvas.box(:metal1, @x_pad_x - CONT_SIZE / 2, @plan.x_pad_metal[0], @x_pad_x + CONT_SIZE / 2, @plan.x_pad_metal[1])
      end

      def poly_routes(canvas)
        # inverter gates: MINVN up to the X pad, MINVP fingers down to it and joined over the strip
        canvas.poly_line(@invn[:x1], @invn[:x2], @invn[:gate].high, @plan.x_pad[1])
        canvas.poly_line(@fingers.first[:x1], @fingers.first[:x2], @plan.x_pad[0], @fingers.first[:gate].low)
        if @fingers.size > 1
          bar = PMOS_GATE_HIGH + POLY_TO_ACTIV
          canvas.poly_line(@fingers.first[:x1], @fingers.last[:x2], bar, bar + GATE_MIN_LENGTH)
        end

        # CLK from the foot up to its jog and over to MPRE
        jog = @plan.clock_jog
        canvas.poly_line(@foot[:x1], @foot[:x2], @foot[:gate].high, jog[1])
        canvas.box(:gatpoly, [@foot[:x1], @pre[:x1]].min, jog[0], [@foot[:x2], @pre[:x2]].max, jog[1])
        canvas.poly_line(@pre[:x1], @pre[:x2], jog[0], @pre[:gate].low)

        # inputs up to their pads
        @pins.each do |pin|
          gate = pin[:gate]
          canvas.poly_line(gate[:x1], gate[:x2], gate[:gate].high, @plan.track) unless gate.equal?(@foot)
        end

        # Y: MKN up to the jog level, over to MKP1 or MKP
        mkn_low = @plan.y_inside ? [@plan.y_contact[0] - CONT_IN_POLY, @mkn[:gate].high].min : @mkn[:gate].high
        canvas.poly_line(@mkn[:x1], @mkn[:x2], mkn_low, jog[1])
        canvas.box(:gatpoly, [@mkn[:x1], @kp1[:x1]].min, jog[0], [@mkn[:x2], @kp1[:x2]].max, jog[1])
        canvas.poly_line(@kp1[:x1], @kp1[:x2], jog[0], @kp1[:gate].low)
        vss_drop(canvas) if @kp2
      end

      # VSS: MKP2 down to its jog, over to the drop past the NMOS strip, and down to a contact on the rail
      def vss_drop(canvas)
        vss = @plan.vss_jog
        canvas.poly_line(@kp2[:x1], @kp2[:x2], vss[0], @kp2[:gate].low)
        canvas.box(:gatpoly, [@kp2[:x1], @drop].min, vss[0], [@kp2[:x2], @drop + GATE_MIN_LENGTH].max, vss[1])
        # the pad keeps clear of the substrate tie that a TAP centres on the rail (Gat.d, Cnt.e)
        pad_y = TIE_HALF_HEIGHT + POLY_CONT_TO_ACTIV + CONT_SIZE / 2
        canvas.poly_line(@drop, @drop + GATE_MIN_LENGTH, pad_y, vss[1])
        pad_x = @drop + GATE_MIN_LENGTH - POLY_PAD / 2
        metal = canvas.poly_contact(pad_x, pad_y)
        canvas.box(:metal1, metal[0], 0, metal[2], metal[3])
      end

      def pins(canvas)
        @pins.each do |pin|
          canvas.box(:gatpoly, pin[:xc] - POLY_PAD / 2, @plan.pads[0], pin[:xc] + POLY_PAD / 2, @plan.pads[1])
          canvas.contact(pin[:xc], @plan.track)
          canvas.pin(:metal1, pin[:gate][:gate].net, pin[:metal][0], @plan.pins[0], pin[:metal][1], @plan.pins[1])
        end
        y_low = @nmos_row[:nodes].find { |node| node[:node].net == 'Y' }[:metal][1]
        pmos_first = @pmos_row[:nodes].first
        y_high = @fingers.size > 1 ? @plan.y_bus[1] : pmos_first[:metal][3]
        canvas.pin(:metal1, 'Y', @y_pin[0], y_low, @y_pin[1], y_high)
      end
    end
  end

  # The span of contacts stacked from the edge `from` towards `reach`, the farthest edge that their Metal1 may have
  # (direction 1 up, -1 down). far_cap: Metal1 covers the farthest contact by its end cap (M1.c1).
  def self.column(from, reach, direction, far_cap)
    room = (reach - from) * direction - (far_cap ? METAL1_ENDCAP : 0)
    count = (room + CONT_SPACE) / CONTACT_PITCH
    raise ArgumentError, "no contact fits between #{from} and #{reach}" if count < 1

    length = count * CONTACT_PITCH - CONT_SPACE
    direction.positive? ? [from, from + length] : [from - length, from]
  end

  # A column that starts on a bus row, which covers its first contact sideways. A lone contact needs no end cap.
  def self.bus_column(from, reach, direction)
    room = (reach - from) * direction
    raise ArgumentError, "no contact fits between #{from} and #{reach}" if room < CONT_SIZE

    if room >= CONTACT_PITCH + CONT_SIZE + METAL1_ENDCAP
      { span: column(from, reach, direction, true), ends: [direction.positive? ? :high : :low] }
    else
      { span: direction.positive? ? [from, from + CONT_SIZE] : [from - CONT_SIZE, from], ends: [] }
    end
  end
end
