"""The sized schematics and benches, as the sizing code writes them."""

from howspark.sizing import bench, dac, pulser, schmitt, spike


def schematics():
    return [schmitt.schematic(), spike.schematic(), pulser.schematic(), dac.schematic()]


def benches():
    """(file name under benches/, text) of every bench deck the sizing code writes."""
    return [("spike.sp", bench.deck()), ("static.sp", dac.static_deck())]
