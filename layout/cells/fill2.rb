require_relative '../devices'

module Blade
  module Cells
    module FILL2
      def self.draw(layout, name, _sizes)
        Canvas.new(layout, name, 2).frame
      end
    end
  end
end
