Kit via procedures skip vias in micron units
============================================

The first run of the comparator script drew no vias at all. The log held
"Via1 width must be at least 0.2um" for every via, yet Magic exited with
status 0 and wrote a GDS. The make target failed only because it searches the
log for that message. The kit's ``sg13g2::via1_draw`` and its
siblings read the box size with ``magic::i2u``, which expects internal units,
while the kit's startup file leaves Magic in microns. A 0.2 um box then reads
as 0.001 um, and the procedure returns without painting.

The script's ``via`` procedure now switches to internal units around the kit
call and back. The make target keeps searching the log for the message, next
to Magic's own errors, and removes the GDS when it finds one.
