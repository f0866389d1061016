"""The one relative comparison the tests judge with, so that a test of it tests them all."""


def within(value, ref, rel):
    """True where value lies within rel (a fraction) of ref."""
    return abs(value - ref) <= rel * abs(ref)
