"""Espira: the product code around the channel's simulations."""
