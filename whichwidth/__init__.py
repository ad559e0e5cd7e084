"""whichwidth, a sizing tool for the SKY130 block catalogue"""

__version__ = "0.1.0"

# Stages in the order the tool runs them
STAGES = ("tables", "lookup", "apf", "bias", "render", "paper")
