require_relative '../devices'

module Blade
  module Cells
    module FILL1
      def self.draw(layout, name, _sizes)
        Canvas.new(layout, name, 1).frame
      end
    end
  end
end
