# ======================================================================================================
# __init__.py: the TORIL lane's tools and statistical model
# ======================================================================================================
"""TORIL: a 12.8 Gb/s three-wire, three-phase self-synchronous die-to-die lane on ASAP7 (tools and model)."""
