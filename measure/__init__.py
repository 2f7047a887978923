"""Ansa's own measurements: product code that turns bench data into the figures of the datasheet."""
