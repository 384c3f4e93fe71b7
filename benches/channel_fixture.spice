* channel in its surroundings: detector, reference current, port loads

.include $ROOT/spice/core.spice
.include $ROOT/spice/shaper.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/channel_surroundings.spice
