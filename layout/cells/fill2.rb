require_relative '../devices'

module Blade
  module Cells
    module FILL2
      def self.draw(layout, name, _sizes)
        Canvas.new(layout, name, SITES.fetch(name)).frame
      end
    end
  end
end
