# Common-mode K undefined

The common-mode Rollett K in the sparams deck divided by the magnitude of the
common-mode S21 times S12, which is exactly zero in a perfectly symmetric
schematic, so the figure was not a number.

The denominator now carries 1e-30, which changes nothing where the product is
physical and keeps the figure finite where it is zero.
