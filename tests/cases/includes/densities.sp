* densities
