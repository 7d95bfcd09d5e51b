"""Sizing tool of the wharf-null offset comparator."""
