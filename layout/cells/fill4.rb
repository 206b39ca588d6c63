require_relative '../devices'

module Blade
  module Cells
    module FILL4
      def self.draw(layout, name, _sizes)
        Canvas.new(layout, name, 4).frame
      end
    end
  end
end
