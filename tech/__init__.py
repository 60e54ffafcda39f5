from .technology import DEFAULT, Tech, TechError, snap
from .templates import Templates
from .export import write_gds

__all__ = ["DEFAULT", "Tech", "TechError", "Templates", "snap", "write_gds"]
