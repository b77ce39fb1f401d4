"""ZARIN's loop model (architecture, section Model): edge by edge, with the RTL
in it through cocotb (cosim), its linear analysis and the jitter arithmetic.
"""
