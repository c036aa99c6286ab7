"""Block stage: a small parity tree of one of our cells taken through OpenROAD-flow-scripts,
then kit DRC and deep LVS of the merged GDS."""
from .flow import BlockResult, run_block

__all__ = ["BlockResult", "run_block"]
