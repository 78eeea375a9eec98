"""SKY130 analog layout primitives that write Magic Tcl."""

__version__ = "0.1.0"
