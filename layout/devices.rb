require_relative 'template'

module Blade
  # A cell being drawn: boxes on kit layers, transistor strips, contacts and pins.
  class Canvas
    attr_reader :layout, :cell, :width

    def initialize(layout, name, sites)
      @layout = layout
      @cell = layout.create_cell(name)
      @width = sites * SITE_WIDTH
      @layers = {}
    end

    def layer(key)
      @layers[key] ||= @layout.layer(*LAYERS.fetch(key))
    end

    def box(key, x1, y1, x2, y2)
      x1, x2 = [x1, x2].minmax
      y1, y2 = [y1, y2].minmax
      @cell.shapes(layer(key)).insert(RBA::Box.new(x1, y1, x2, y2))
    end

    def text(key, string, x, y)
      @cell.shapes(layer(key)).insert(RBA::Text.new(string, RBA::Trans.new(x, y)))
    end

    # TEMPLATE

    def rails
      half = RAIL_WIDTH / 2
      pin(:metal1, 'VSS', 0, -half, @width, half)
      pin(:metal1, 'VDD', 0, ROW_HEIGHT - half, @width, ROW_HEIGHT + half)
    end

    def wells(psd: true)
      box(:nwell, 0, NWELL_BOTTOM, @width, NWELL_TOP)
      box(:psd, 0, PSD_BOTTOM, @width, PSD_TOP) if psd
    end

    def boundary
      box(:boundary, 0, 0, @width, ROW_HEIGHT)
    end

    def frame(psd: true)
      boundary
      wells(psd: psd)
      rails
    end

    # CONTACTS

    def contact(xc, yc)
      half = CONT_SIZE / 2
      box(:cont, xc - half, yc - half, xc + half, yc + half)
    end

    # A column of contacts centred on xc within y1..y2, covered by Metal1. Returns the Metal1 box.
    def contact_column(xc, y1, y2)
      count = [(y2 - y1 + CONT_SPACE) / (CONT_SIZE + CONT_SPACE), 1].max
      span = count * CONT_SIZE + (count - 1) * CONT_SPACE
      bottom = Blade.snap((y1 + y2 - span) / 2)
      count.times { |n| contact(xc, bottom + CONT_SIZE / 2 + n * (CONT_SIZE + CONT_SPACE)) }
      half = CONT_SIZE / 2
      metal = [xc - half, bottom - METAL1_ENDCAP, xc + half, bottom + span + METAL1_ENDCAP]
      box(:metal1, *metal)
      metal
    end

    # A poly landing with one contact, and Metal1 over it. Returns the Metal1 box.
    def poly_contact(xc, yc, metal_x: 0, metal_y: METAL1_ENDCAP)
      pad = CONT_SIZE / 2 + CONT_IN_POLY
      box(:gatpoly, xc - pad, yc - pad, xc + pad, yc + pad)
      contact(xc, yc)
      half = CONT_SIZE / 2
      metal = [xc - half - metal_x, yc - half - metal_y, xc + half + metal_x, yc + half + metal_y]
      box(:metal1, *metal)
      metal
    end

    def via1(xc, yc)
      half = VIA1_SIZE / 2
      box(:via1, xc - half, yc - half, xc + half, yc + half)
      box(:metal1, xc - half - VIA1_ENDCAP, yc - half - VIA1_IN_METAL, xc + half + VIA1_ENDCAP, yc + half + VIA1_IN_METAL)
      box(:metal2, xc - half - VIA1_IN_METAL, yc - half - VIA1_ENDCAP, xc + half + VIA1_IN_METAL, yc + half + VIA1_ENDCAP)
    end

    # Metal drawn, marked as pin and labelled, all on the same box.
    def pin(metal, net, x1, y1, x2, y2)
      box(metal, x1, y1, x2, y2)
      box(:"#{metal}_pin", x1, y1, x2, y2)
      text(:"#{metal}_text", net, (x1 + x2) / 2, (y1 + y2) / 2)
    end

    # Horizontal or vertical Metal1 wire of the given width between two points.
    def wire(x1, y1, x2, y2, width = METAL1_WIDTH, key = :metal1)
      half = width / 2
      if y1 == y2
        box(key, [x1, x2].min - half, y1 - half, [x1, x2].max + half, y1 + half)
      elsif x1 == x2
        box(key, x1 - half, [y1, y2].min - half, x1 + half, [y1, y2].max + half)
      else
        raise ArgumentError, "wire from (#{x1}, #{y1}) to (#{x2}, #{y2}) is not straight"
      end
    end

    # TRANSISTOR STRIPS

    # A row of transistors on one horizontal strip of Activ centred on yc, from x0 to the right.
    # parts alternate nodes and gates: [:node, net, contact, y range of contacts], [:gate, net, w, l], ..., [:node, net, contact].
    # Returns {gates: [[x1, x2, w, net]], nodes: [[x1, x2, net, metal box or nil]], right: x}.
    def strip(x0, yc, parts)
      gates = parts.select { |part| part[0] == :gate }
      raise ArgumentError, 'a strip starts and ends with a node' unless parts.first[0] == :node && parts.last[0] == :node

      placed_gates = []
      placed_nodes = []
      x = x0
      parts.each_with_index do |part, index|
        next unless part[0] == :node

        left = index.positive? ? parts[index - 1] : nil
        right = parts[index + 1]
        contacted = part[2]
        widths = [left, right].compact.map { |gate| gate[2] }
        wide = contacted ? [widths.max, CONTACTED_ACTIV].max : widths.max
        side = lambda do |gate|
          next CONT_IN_ACTIV unless gate
          next (gate[2] < wide ? POLY_TO_ACTIV + CONT_IN_ACTIV : CONT_TO_GATE) if contacted
          0
        end
        if contacted
          x1 = x
          xc = x + side.call(left) + CONT_SIZE / 2
          x2 = xc + CONT_SIZE / 2 + side.call(right)
        else
          raise ArgumentError, 'an uncontacted node lies between two gates' unless left && right
          x1 = x
          x2 = x + (left[2] == right[2] ? POLY_SPACE : SOURCE_DRAIN_EXTENSION + POLY_TO_ACTIV)
          xc = nil
        end
        placed_nodes << { x1: x1, x2: x2, net: part[1], xc: xc, wide: wide, left: left, right: right, contacted: contacted,
                          range: part[3] }
        x = x2
        if right
          placed_gates << { x1: x, x2: x + right[3], w: right[2], net: right[1] }
          x += right[3]
        end
      end

      # activ under each gate and each node
      placed_gates.each do |gate|
        box(:activ, gate[:x1], yc - gate[:w] / 2, gate[:x2], yc + gate[:w] / 2)
        box(:gatpoly, gate[:x1], yc - gate[:w] / 2 - POLY_ENDCAP, gate[:x2], yc + gate[:w] / 2 + POLY_ENDCAP)
      end
      placed_nodes.each_with_index do |node, index|
        left_gate = index.positive? ? placed_gates[index - 1] : nil
        right_gate = placed_gates[index]
        if node[:contacted]
          pad1 = left_gate && left_gate[:w] < node[:wide] ? node[:xc] - CONT_SIZE / 2 - CONT_IN_ACTIV : node[:x1]
          pad2 = right_gate && right_gate[:w] < node[:wide] ? node[:xc] + CONT_SIZE / 2 + CONT_IN_ACTIV : node[:x2]
          box(:activ, pad1, yc - node[:wide] / 2, pad2, yc + node[:wide] / 2)
          [[left_gate, node[:x1], pad1], [right_gate, pad2, node[:x2]]].each do |gate, a, b|
            box(:activ, a, yc - gate[:w] / 2, b, yc + gate[:w] / 2) if gate && b > a
          end
          low = yc - node[:wide] / 2 + CONT_IN_ACTIV
          high = yc + node[:wide] / 2 - CONT_IN_ACTIV
          low, high = [low, node[:range][0]].max, [high, node[:range][1]].min if node[:range]
          raise ArgumentError, "no contact fits node #{node[:net]}" if high - low < CONT_SIZE

          node[:metal] = contact_column(node[:xc], low, high)
        else
          narrow, broad = [left_gate, right_gate].minmax_by { |gate| gate[:w] }
          if narrow[:w] == broad[:w]
            box(:activ, node[:x1], yc - narrow[:w] / 2, node[:x2], yc + narrow[:w] / 2)
          else
            step = broad.equal?(right_gate) ? node[:x2] - SOURCE_DRAIN_EXTENSION : node[:x1] + SOURCE_DRAIN_EXTENSION
            box(:activ, node[:x1], yc - narrow[:w] / 2, node[:x2], yc + narrow[:w] / 2)
            box(:activ, [step, broad.equal?(right_gate) ? node[:x2] : node[:x1]].min, yc - broad[:w] / 2,
                [step, broad.equal?(right_gate) ? node[:x2] : node[:x1]].max, yc + broad[:w] / 2)
          end
        end
      end
      { gates: placed_gates, nodes: placed_nodes, right: x, yc: yc }
    end

    # A vertical poly line from a gate to y, to reach a contact or another gate.
    def poly_line(x1, x2, y1, y2)
      box(:gatpoly, x1, y1, x2, y2)
    end
  end

  def self.probe(parts, yc)
    Canvas.new(RBA::Layout.new, 'probe', 1).strip(0, yc, parts)
  end
end
