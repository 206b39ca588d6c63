require_relative 'template'

module Blade
  # A transistor of a strip: gate net, width, length and the lower edge of its channel. poly_low and poly_high
  # bound the poly beside the strip, which runs past the channel where it goes on to a contact or another gate.
  Gate = Struct.new(:net, :w, :l, :low, :poly_low, :poly_high, keyword_init: true) do
    def high = low + w

    def covers?(bottom, top) = low <= bottom && top <= high

    def clear_of?(bottom, top) = top + POLY_TO_ACTIV <= poly_low || bottom - POLY_TO_ACTIV >= poly_high
  end

  # A source or drain of a strip: its net and the y span of its contact column, or no contacts where span is nil.
  # ends names the ends of the column that need Metal1 end cover; a bus row covers the other end sideways.
  # widening adds Activ past the contacts, which moves the rest of the strip to the right. setback starts the Activ
  # at the right gate's height that far from the node's left edge, instead of at Gat.d from the left gate's poly.
  Node = Struct.new(:net, :span, :ends, :widening, :setback, keyword_init: true)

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
    # ends: where the Metal1 reaches past the column (M1.c1), at its :low and :high ends or to either :side.
    def contact_column(xc, y1, y2, ends: %i[low high])
      count = [(y2 - y1 + CONT_SPACE) / CONTACT_PITCH, 1].max
      span = count * CONT_SIZE + (count - 1) * CONT_SPACE
      bottom = Blade.snap((y1 + y2 - span) / 2)
      count.times { |n| contact(xc, bottom + CONT_SIZE / 2 + n * CONTACT_PITCH) }
      half = CONT_SIZE / 2
      low_cap = ends.include?(:low) ? METAL1_ENDCAP : 0
      high_cap = ends.include?(:high) ? METAL1_ENDCAP : 0
      side = ends.include?(:side) ? METAL1_ENDCAP : 0
      metal = [xc - half - side, bottom - low_cap, xc + half + side, bottom + span + high_cap]
      box(:metal1, *metal)
      metal
    end

    # A poly landing with one contact, and Metal1 over it. Returns the Metal1 box.
    def poly_contact(xc, yc, metal_x: 0, metal_y: METAL1_ENDCAP)
      pad = POLY_PAD / 2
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

    # A row of transistors on Activ, from x0 to the right. parts alternate Node and Gate and start and end with a
    # Node. A contact beside a gate keeps Cnt.f from it where its Activ pad lies within the gate's channel or clear
    # of its poly, and otherwise steps back so that the pad keeps Gat.d from that poly.
    # Returns {gates: [{gate:, x1:, x2:}], nodes: [{node:, x1:, x2:, xc:, metal:}], right: x}.
    def row(x0, parts)
      unless parts.first.is_a?(Node) && parts.last.is_a?(Node) &&
             parts.each_cons(2).all? { |a, b| a.is_a?(Node) != b.is_a?(Node) }
        raise ArgumentError, 'a strip alternates nodes and gates and starts and ends with a node'
      end

      placed = Blade.place_row(x0, parts)
      placed[:nodes].each do |node|
        left, right = node[:left], node[:right]
        x1, x2 = node[:x1], node[:x2]
        # a widened node keeps the left gate's Activ by its contacts and reaches on at the right gate's height
        box(:activ, x1, left.low, right ? x2 - (node[:node].widening || 0) - POLY_TO_ACTIV : x2, left.high) if left
        box(:activ, left ? x1 + [POLY_TO_ACTIV, node[:node].setback || 0].max : x1, right.low, x2, right.high) if right
        if left && right
          low, high = [left.low, right.low].max, [left.high, right.high].min
          box(:activ, x1, low, x2, high) if high > low
        end
        next unless node[:xc]

        bottom, top = node[:node].span
        pad = CONTACTED_ACTIV / 2
        box(:activ, node[:xc] - pad, bottom - CONT_IN_ACTIV, node[:xc] + pad, top + CONT_IN_ACTIV)
        node[:metal] = contact_column(node[:xc], bottom, top, ends: node[:node].ends || %i[low high])
      end
      placed[:gates].each do |gate|
        part = gate[:gate]
        box(:gatpoly, gate[:x1], part.low - POLY_ENDCAP, gate[:x2], part.high + POLY_ENDCAP)
        box(:activ, gate[:x1], part.low, gate[:x2], part.high)
      end
      placed
    end

    # A vertical poly line from a gate to y, to reach a contact or another gate.
    def poly_line(x1, x2, y1, y2)
      box(:gatpoly, x1, y1, x2, y2)
    end

    # LEGACY STRIPS

    # A row of transistors centred on yc, for static cells: parts alternate [:node, net, contacted] and
    # [:gate, net, w, l]. Returns {gates: [{x1:, x2:, w:, net:}], nodes: [{x1:, x2:, net:, xc:, metal:}], right:, yc:}.
    def strip(x0, yc, parts)
      converted = parts.map do |part|
        if part[0] == :gate
          Gate.new(net: part[1], w: part[2], l: part[3], low: yc - part[2] / 2, poly_low: -ROW_HEIGHT, poly_high: 2 * ROW_HEIGHT)
        else
          Node.new(net: part[1], span: part[2] ? :fill : nil)
        end
      end
      converted.each_with_index do |part, index|
        next unless part.is_a?(Node) && part.span == :fill

        neighbours = [converted[index - 1], converted[index + 1]].compact.select { |item| item.is_a?(Gate) }
        low = neighbours.map(&:low).min
        high = neighbours.map(&:high).max
        if high - low < CONTACTED_ACTIV
          low, high = yc - CONTACTED_ACTIV / 2, yc + CONTACTED_ACTIV / 2
        end
        part.span = [low + CONT_IN_ACTIV, high - CONT_IN_ACTIV]
      end
      placed = row(x0, converted)
      { gates: placed[:gates].map { |gate| { x1: gate[:x1], x2: gate[:x2], w: gate[:gate].w, net: gate[:gate].net } },
        nodes: placed[:nodes].map { |node| { x1: node[:x1], x2: node[:x2], net: node[:node].net, xc: node[:xc], metal: node[:metal] } },
        right: placed[:right], yc: yc }
    end
  end

  # The x positions of a strip's gates and nodes, without drawing.
  def self.place_row(x0, parts)
    gates = []
    nodes = []
    x = x0
    parts.each_with_index do |part, index|
      if part.is_a?(Gate)
        gates << { gate: part, x1: x, x2: x + part.l }
        x += part.l
        next
      end

      left = index.positive? ? parts[index - 1] : nil
      right = parts[index + 1]
      if part.span
        bottom, top = part.span
        raise ArgumentError, "the contacts of node #{part.net} span #{top - bottom} nm, less than one contact" if top - bottom < CONT_SIZE

        pad = [bottom - CONT_IN_ACTIV, top + CONT_IN_ACTIV]
        xc = x + contact_side(left, pad) + CONT_SIZE / 2
        x2 = xc + CONT_SIZE / 2 + contact_side(right, pad) + (part.widening || 0)
      else
        raise ArgumentError, "node #{part.net} has no contact and is not between two gates" unless left && right

        x2 = x + (left.low == right.low && left.high == right.high ? POLY_SPACE : SOURCE_DRAIN_EXTENSION + POLY_TO_ACTIV)
        xc = nil
      end
      nodes << { node: part, x1: x, x2: x2, xc: xc, left: left, right: right }
      x = x2
    end
    { gates: gates, nodes: nodes, right: x }
  end

  def self.contact_side(gate, pad)
    return CONT_IN_ACTIV unless gate

    gate.covers?(*pad) || gate.clear_of?(*pad) ? CONT_TO_GATE : NOTCHED_CONTACT
  end
end
