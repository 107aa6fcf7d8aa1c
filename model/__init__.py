"""The Nukline model: the receiver's transimpedance, bandwidth, noise, offset and eye, composed from block
simulations of the extracted core at one corner, with the chain on transistors run beside it.

See model/receiver.py for the composition and model/__main__.py for the command bench.
"""
