require_relative '../devices'

module Blade
  module Cells
    module TAP
      def self.draw(layout, name, _sizes)
        canvas = Canvas.new(layout, name, SITES.fetch(name))
        canvas.boundary
        canvas.box(:nwell, 0, NWELL_BOTTOM, canvas.width, NWELL_TOP)

        # ties centred on the rails, inset for NW.e where the tap ends a row
        left = TIE_INSET
        right = canvas.width - TIE_INSET
        centre = canvas.width / 2
        canvas.box(:activ, left, ROW_HEIGHT - TIE_HALF_HEIGHT, right, ROW_HEIGHT + TIE_HALF_HEIGHT)
        canvas.contact(centre, ROW_HEIGHT)
        canvas.box(:activ, left, -TIE_HALF_HEIGHT, right, TIE_HALF_HEIGHT)
        canvas.box(:psd, 0, -SUBSTRATE_PSD_HALF_HEIGHT, canvas.width, SUBSTRATE_PSD_HALF_HEIGHT)
        canvas.contact(centre, 0)
        canvas.rails
      end
    end
  end
end
