# One-LSB errors at the outer code boundaries

The first whole-circuit run at tt converted six of the eight inputs exactly. The inputs 0.25 LSB above 255/256 and 0.25 LSB below 767/768 came out one code outward (255 and 768). The trim search moves the outer thresholds outward by design, up to one trim step (0.66 mV at the comparator, about 1 mV or 1 h at the input through alpha = 0.65). In step 10 the outer comparators decide exactly the code boundaries, so an input within 1 h of a boundary that an outer comparator decides can land one code outward. The error is inside the ±2 LSB row and costs far less than the inward pattern would, so no change was made. A finer trim step would shrink it.
