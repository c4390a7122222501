from ibcheck.cli import check, main

__all__ = ["check", "main"]
