# static_offset, attempt 3: shorter delay line

The worst arrival phases lock below the line's shortest delay, so the third attempt went at the short
end of the line.

Change, in a scratch copy of the line: the input split (one gate ahead of both chains) taken out, the
complement chain fed from a second input driven as the amplifier's sliced_b would drive it.

Result (bench dline at ss, schematic): the short end moved from 0.849 to 0.773 UI against the 0.4 UI
that the detector's window around park needs, while rise_fall_ps rose from 6.2 to 27.6 ps (row at most
12) and out against outb from 8.8 to 20.2 ps. It was not kept. At ss a chain of the present stage
reaches 0.41 UI with three stages and 0.66 UI with six, while the long end needs at least six stages to
keep a single-UI pulse to 1.6 UI and eight to meet line_range, so no chain of this stage covers the
window at ss. The row is out of reach without a different delay element or a coarse stage selection,
which the architecture does not hold. Details in notes/dline.md (Short end out of reach).
