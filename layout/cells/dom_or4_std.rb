require_relative '../domino'

module Blade
  module Cells
    module DOM_OR4_STD
      def self.draw(layout, name, sizes)
        Domino.draw_parallel(layout, name, sizes, %w[A B C D], :standard)
      end
    end
  end
end
