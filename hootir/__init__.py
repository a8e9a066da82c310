from hootir.sizes import SizesError, read_sizes

__all__ = ["SizesError", "read_sizes"]
__version__ = "0.1.0"
