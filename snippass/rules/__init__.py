"""The one rule table: kit template figures (measured) + DRC values (from the kit deck)."""
from .table import Rules, load_rules  # noqa: F401
