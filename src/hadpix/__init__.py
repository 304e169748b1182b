"""Hadpix: analog primitives for SKY130 and the temporal-contrast pixel built from them."""
