require_relative '../devices'

module Blade
  module Cells
    module INV_X1
      def self.draw(layout, name, sizes)
        devices = sizes.fetch('devices')
        wn = Blade.nm(devices.fetch('MN').fetch('w'))
        wp = Blade.nm(devices.fetch('MP').fetch('w'))
        length = Blade.nm(devices.fetch('MN').fetch('l'))
        canvas = Canvas.new(layout, name, SITES.fetch(name))
        canvas.frame

        # devices, NMOS on the VSS side and PMOS on the VDD side
        nmos = canvas.strip(INV_ACTIV_LEFT, NMOS_GATE_LOW + wn / 2, [[:node, 'VSS', true], [:gate, 'A', wn, length], [:node, 'Y', true]])
        pmos = canvas.strip(INV_ACTIV_LEFT, PMOS_GATE_HIGH - wp / 2, [[:node, 'VDD', true], [:gate, 'A', wp, length], [:node, 'Y', true]])
        gate = nmos[:gates][0]
        canvas.poly_line(gate[:x1], gate[:x2], nmos[:yc], pmos[:yc])

        # sources to the rails
        source = nmos[:nodes][0][:metal]
        canvas.box(:metal1, source[0], 0, source[2], source[3])
        source = pmos[:nodes][0][:metal]
        canvas.box(:metal1, source[0], source[1], source[2], ROW_HEIGHT)

        # input A on the first track, reached by a poly bar at mid-height
        middle = INV_INPUT_BAR_Y
        canvas.poly_contact(INV_INPUT_CONTACT_X, middle)
        canvas.poly_line(INV_INPUT_CONTACT_X, gate[:x2], middle - GATE_MIN_LENGTH / 2, middle + GATE_MIN_LENGTH / 2)
        left, bottom, right, top = INV_INPUT_PIN
        canvas.pin(:metal1, 'A', left, middle + bottom, right, middle + top)

        # output Y over both drains and the third track
        low = nmos[:nodes][1][:metal]
        high = pmos[:nodes][1][:metal]
        canvas.pin(:metal1, 'Y', low[0], low[1], Blade.track_x(2) + PIN_HALF_WIDTH, high[3])
      end
    end
  end
end
