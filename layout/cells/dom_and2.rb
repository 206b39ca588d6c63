require_relative '../domino'

module Blade
  module Cells
    module DOM_AND2
      def self.draw(layout, name, sizes)
        Domino.draw_series(layout, name, sizes, %w[A B])
      end
    end
  end
end
