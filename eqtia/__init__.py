"""The eqtia measurement package: waveform reading, test patterns, eye and trim figures.

Every function here measures or builds from given numbers and raises
MeasureError on a missing, empty, garbled or too short input: none returns a
zero or a guess in place of a figure it could not take.
"""


class MeasureError(Exception):
    """A waveform or figure could not be measured from the given input."""


__all__ = ["MeasureError"]
