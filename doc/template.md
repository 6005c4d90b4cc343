# Pad-ring template

Our pad cells are placed in the same ring as the kit's sg13g2_io pads, so they must have the same size, the same buses and the same edge bands. Every layout script and our LEF writer take these numbers from one file, `template/padring.json`. The file is written by `template/measure.py` from the kit's sg13g2_io LEF and GDS and is never edited by hand. A test measures the kit again and holds the committed file to it, so the template cannot drift from the kit.

All lengths are in um on the 0.005 um grid, the kit's manufacturing grid. A kit value off that grid stops the script, because our cells could not repeat it. The template pad is sg13g2_IOPadInOut4mA.

## What is measured

From the LEF we take the site sizes, the size of the template pad and of the corner, the pad pin, the supply buses (every POWER and GROUND pin rectangle of the template pad) and the core pins on the y = 180 edge. The LEF is read by the oltrig package's LEF reader, which the LEF writer also uses to read back its own output. Shapes may be given as RECT or as a POLYGON that is a rectangle. Any other polygon, a VIA or a PATH statement stops the script. The kit's I/O LEF has no UNITS statement, so it is read at 1000 database units per um, the value of the kit's technology LEF.

The kit's LEF also ends without END LIBRARY, so a file cut short after a MACRO would read as whole. Every GDS cell with a prBoundary must therefore have a MACRO, and every MACRO a GDS cell with a prBoundary.

From the GDS we take the edge bands. These are the shapes that a cell must repeat at both side edges, because wells, implants and Metal1 merge with the neighbour across an abutting edge. The rules are:

- An edge shape is a merged shape on a drawing layer of the kit's layer table that touches or crosses a side edge (x = 0 or x = cell width). Shapes that stop short of the edge are not edge shapes.
- The y range is taken where the shape reaches furthest out, so a shape that narrows towards the edge is recorded with its width at the edge.
- The overhang is how far the shape reaches past the edge. A shape that ends on the edge has an overhang of 0. The shape is measured whole, however far it reaches.
- The shapes of one side are grouped into bands by overlapping y ranges. Layers up to Metal1 form the well and tap bands (`nwell`, `pplus`). Metal2 and above form bus bands, which are also split by net and named after it. Bands are numbered from the bottom within their cell, so the numbers of the filler and the pads do not line up.
- A record with side `both` is identical at the left and the right edge.

We measure the template pad, sg13g2_Filler200 and every other 80 um pad. Each of them must have one prBoundary rectangle of its LEF size and edge shapes at both side edges, or the script stops. Pads whose edge shapes equal those of the template pad are listed in `edge_band_cells`. For the others, every layer and side whose shapes differ is recorded in `edge_band_variants`, and those records replace the template pad's shapes on that layer and side.

## Nets

The net of every edge shape comes from a Magic extraction of the kit GDS. Magic reads the kit cells with `gds readonly true`, and `getnode` names the node under a point 0.01 um inside the edge on the shape. Implant and marker layers (pSD, Substrate) carry no net of their own and take the net of their band.

Some bands are open inside a single pad. The pad-side N-well band, for example, is tied to iovdd only in sg13g2_IOPadIOVdd and reaches the other pads through abutment. We therefore join every right edge shape to every left edge shape on the same layer that it meets, across all extracted cells, and take the one top-level label found on the joined node. Such nets are marked `abutment` in `net_via`, the others `cell`.

The Magic script is template/probe.tcl. Magic probes every edge shape of the template pad and the filler, and the differing shapes and bus layers of the variant pads. Pads whose edge geometry equals the template pad (`edge_band_cells`) are compared by geometry only. The script stops with an error when a shape reaches no label, when it joins two labels or when Magic finds no conducting paint under a probe. It never guesses a net.

Note that `getnode` stops at the first supply label it meets, because a full walk of the iovss node takes seconds per probe. A second label on the same node would therefore go unnoticed.

## File layout

The file is one flat JSON object. Single values are plain keys, and repeated items are lists of flat records.

| Key | Content |
| --- | --- |
| `generated_by` | origin of the file |
| `kit`, `library`, `unit`, `grid` | ihp-sg13g2, sg13g2_io, um, 0.005 |
| `site`, `site_width`, `site_height` | pad site |
| `corner_site`, `corner_site_width`, `corner_site_height` | corner site |
| `pad_cell`, `pad_cell_width`, `pad_cell_height` | template pad and its size |
| `corner_cell`, `corner_width`, `corner_height` | corner and its size |
| `filler_cell`, `filler_width` | narrowest filler |
| `pad_pin`, `pad_pin_x0`, `pad_pin_x1`, `pad_pin_y0`, `pad_pin_y1`, `pad_pin_layers` | pad pin rectangle and its layers |
| `buses` | records `net`, `layer`, `x0`, `x1`, `y0`, `y1` |
| `core_pins` | records `pin`, `direction`, `layer`, `x0`, `x1`, `y0`, `y1` |
| `edge_bands` | edge shapes of the template pad |
| `edge_band_cells` | 80 um pads with the same edge shapes as the template pad |
| `filler_edge_bands` | edge shapes of the filler |
| `edge_band_variants` | differing edge shapes of the other pads, with `cell` |

An edge band record holds `band`, `side` (`both`, `left` or `right`), `layer` (kit layer name), `gds_layer`, `gds_datatype`, `y0`, `y1`, `overhang`, `net` and `net_via`.

Python reads the file with `json.load`. In Magic, tcllib reads it as nested dicts and lists:

```tcl
package require json
set template [::json::json2dict [read [open template/padring.json]]]
foreach band [dict get $template edge_bands] {
    if {[dict get $band layer] eq "NWell"} {
        puts "[dict get $band y0] [dict get $band y1] [dict get $band overhang]"
    }
}
```

## Regenerating

Run the script with the Python that has the klayout module, from the repository root:

```
$PYTHON_EXE template/measure.py --kit ihp-sg13g2 --out template/padring.json --work build/work/template --doc doc/template.md
```

The kit is found under `$PDK_ROOT`. Any other kit name is refused. `--lef` and `--gds` point the script at other copies of the library files. `--doc` rewrites the table below from the result. Magic runs in up to four jobs, and a run takes about 20 s on two cores.

## Checks

`tests/test_template.py` measures the kit again and compares every value with the committed file within 1 nm. It also measures copies of the kit's LEF and GDS with one fault each. A bus moved by 1, 2 or 4 nm stops the script as off the grid, and a bus moved by 5 nm is reported by the comparison. A bus written as a rectangular POLYGON measures the same as the RECT. A bus written as another polygon or with a VIA statement, a LEF cut short after a MACRO, a pad or the filler emptied down to its prBoundary, every cell emptied, a GDS without prBoundary and a pad with a second or a 5 nm wider prBoundary each stop the script. The tests also check that the table below matches the file, that tcllib reads the file, and that a wrong kit name, a missing LEF or GDS and a garbled LEF or GDS each stop the script with an error.

## Kit numbers

The table is generated from the template file by `template/measure.py --doc`. A net marked "by abutment" is open in that cell and named by the pad that ties it.

<!-- padring table begin -->
| Item | Layers | Range (um) | Net | Overhang (um) |
| --- | --- | --- | --- | --- |
| Site sg13g2_ioSite | | 1.000 by 180.000 | | |
| Corner site sg13g2_cornerSite | | 180.000 by 180.000 | | |
| Pad cell sg13g2_IOPadInOut4mA | | 80.000 by 180.000 | | |
| Corner sg13g2_Corner | | 180.000 by 180.000 | | |
| Pad pin pad | Metal2, Metal3, Metal4, Metal5, TopMetal1, TopMetal2 | x 5.000 to 75.000, y 0.000 to 3.000 | pad | |
| Bus iovss | Metal3, Metal4, Metal5, TopMetal1 | y 7.000 to 32.500 | iovss | |
| Bus iovss | TopMetal2 | y 8.500 to 31.000 | iovss | |
| Bus iovss | Metal3, Metal4, Metal5, TopMetal1 | y 34.500 to 60.000 | iovss | |
| Bus iovss | TopMetal2 | y 36.000 to 58.500 | iovss | |
| Bus iovdd | Metal3, Metal4, Metal5, TopMetal1 | y 66.000 to 91.500 | iovdd | |
| Bus iovdd | TopMetal2 | y 67.500 to 90.000 | iovdd | |
| Bus iovdd | Metal3, Metal4, Metal5, TopMetal1 | y 93.500 to 119.000 | iovdd | |
| Bus iovdd | TopMetal2 | y 95.000 to 117.500 | iovdd | |
| Bus iovss | Metal3, Metal4, Metal5, TopMetal1 | y 126.000 to 134.000 | iovss | |
| Bus iovss | TopMetal2 | y 127.500 to 132.500 | iovss | |
| Bus vdd | Metal4 | y 140.000 to 155.800 | vdd | |
| Bus vdd | Metal5, TopMetal1 | y 140.000 to 158.000 | vdd | |
| Bus vss | Metal3 | y 140.000 to 158.000 | vss | |
| Bus vdd | Metal3 | y 160.000 to 178.000 | vdd | |
| Bus vss | Metal5, TopMetal1 | y 160.000 to 178.000 | vss | |
| Bus vss | Metal4 | y 162.200 to 178.000 | vss | |
| Core pin c2p (input) | Metal2 | x 18.330 to 18.620, y 178.090 to 180.000 | c2p | |
| Core pin c2p (input) | Metal3 | x 18.225 to 18.725, y 179.710 to 180.000 | c2p | |
| Core pin c2p_en (input) | Metal2 | x 21.380 to 21.670, y 174.045 to 180.000 | c2p_en | |
| Core pin c2p_en (input) | Metal3 | x 21.275 to 21.775, y 179.710 to 180.000 | c2p_en | |
| Core pin p2c (output) | Metal2 | x 59.830 to 60.120, y 157.810 to 180.000 | p2c | |
| Core pin p2c (output) | Metal3 | x 59.725 to 60.225, y 179.710 to 180.000 | p2c | |
| Pad edge band nwell1, both sides | NWell 31/0 | y 5.380 to 61.620 | iovdd (by abutment) | 0.620 |
| Pad edge band nwell1, both sides | Activ 1/0, Metal1 8/0 | y 6.000 to 61.000 | iovdd (by abutment) | 0.000 |
| Pad edge band pplus1, both sides | pSD 14/0 | y 64.820 to 140.350 | iovss | 0.180 |
| Pad edge band pplus1, both sides | Activ 1/0, Substrate 40/0, Metal1 8/0 | y 65.000 to 140.170 | iovss | 0.000 |
| Pad edge band nwell2, both sides | NWell 31/0 | y 147.730 to 149.270 | iovdd | 0.620 |
| Pad edge band nwell2, both sides | Activ 1/0 | y 148.350 to 148.650 | iovdd | 0.000 |
| Pad edge band nwell2, both sides | Metal1 8/0 | y 148.420 to 148.580 | iovdd | 0.000 |
| Pad edge band pplus2, both sides | pSD 14/0 | y 156.670 to 157.330 | vss | 0.180 |
| Pad edge band pplus2, both sides | Activ 1/0, Substrate 40/0 | y 156.850 to 157.150 | vss | 0.000 |
| Pad edge band pplus2, both sides | Metal1 8/0 | y 156.920 to 157.080 | vss | 0.000 |
| Pad edge band nwell3, both sides | NWell 31/0 | y 166.230 to 167.770 | vdd | 0.620 |
| Pad edge band nwell3, both sides | Activ 1/0 | y 166.850 to 167.150 | vdd | 0.000 |
| Pad edge band nwell3, both sides | Metal1 8/0 | y 166.920 to 167.080 | vdd | 0.000 |
| Pad edge band iovss1, both sides | Metal3 30/0, Metal4 50/0, Metal5 67/0, TopMetal1 126/0 | y 7.000 to 32.500 | iovss | 0.000 |
| Pad edge band iovss1, both sides | TopMetal2 134/0 | y 8.500 to 31.000 | iovss | 0.000 |
| Pad edge band iovss2, both sides | Metal3 30/0, Metal4 50/0, Metal5 67/0, TopMetal1 126/0 | y 34.500 to 60.000 | iovss | 0.000 |
| Pad edge band iovss2, both sides | TopMetal2 134/0 | y 36.000 to 58.500 | iovss | 0.000 |
| Pad edge band iovdd1, both sides | Metal3 30/0, Metal4 50/0, Metal5 67/0, TopMetal1 126/0 | y 66.000 to 91.500 | iovdd | 0.000 |
| Pad edge band iovdd1, both sides | TopMetal2 134/0 | y 67.500 to 90.000 | iovdd | 0.000 |
| Pad edge band iovdd2, both sides | Metal3 30/0, Metal4 50/0, Metal5 67/0, TopMetal1 126/0 | y 93.500 to 119.000 | iovdd | 0.000 |
| Pad edge band iovdd2, both sides | TopMetal2 134/0 | y 95.000 to 117.500 | iovdd | 0.000 |
| Pad edge band iovss3, both sides | Metal3 30/0, Metal4 50/0, Metal5 67/0, TopMetal1 126/0 | y 126.000 to 134.000 | iovss | 0.000 |
| Pad edge band iovss3, both sides | TopMetal2 134/0 | y 127.500 to 132.500 | iovss | 0.000 |
| Pad edge band vdd1, both sides | Metal4 50/0 | y 140.000 to 155.800 | vdd | 0.000 |
| Pad edge band vdd1, both sides | Metal5 67/0, TopMetal1 126/0 | y 140.000 to 158.000 | vdd | 0.000 |
| Pad edge band vss1, both sides | Metal3 30/0 | y 140.000 to 158.000 | vss | 0.000 |
| Pad edge band vdd2, both sides | Metal3 30/0 | y 160.000 to 178.000 | vdd | 0.000 |
| Pad edge band vss2, both sides | Metal4 50/0 | y 162.200 to 178.000 | vss | 0.000 |
| Pad edge band vss2, both sides | Metal5 67/0, TopMetal1 126/0 | y 160.000 to 178.000 | vss | 0.000 |
| Filler edge band nwell1, both sides | NWell 31/0 | y 5.380 to 61.620 | iovdd (by abutment) | 0.240 |
| Filler edge band nwell1, both sides | Metal1 8/0 | y 6.000 to 33.000 | iovdd (by abutment) | 0.000 |
| Filler edge band nwell1, both sides | Metal1 8/0 | y 34.000 to 61.000 | iovdd (by abutment) | 0.000 |
| Filler edge band pplus1, both sides | pSD 14/0 | y 64.820 to 89.740 | iovss | 0.180 |
| Filler edge band pplus1, both sides | Metal1 8/0 | y 65.000 to 89.560 | iovss | 0.000 |
| Filler edge band pplus2, both sides | pSD 14/0 | y 90.380 to 114.800 | iovss | 0.180 |
| Filler edge band pplus2, both sides | Metal1 8/0 | y 90.560 to 114.620 | iovss | 0.000 |
| Filler edge band pplus3, both sides | pSD 14/0 | y 115.440 to 140.350 | iovss | 0.180 |
| Filler edge band pplus3, both sides | Metal1 8/0 | y 115.620 to 140.170 | iovss | 0.000 |
| Filler edge band nwell2, both sides | NWell 31/0 | y 147.730 to 149.270 | iovdd (by abutment) | 0.500 |
| Filler edge band nwell2, both sides | Metal1 8/0 | y 148.420 to 148.580 | iovdd (by abutment) | 0.000 |
| Filler edge band pplus4, both sides | pSD 14/0 | y 156.670 to 157.330 | vss | 0.180 |
| Filler edge band pplus4, both sides | Metal1 8/0 | y 156.920 to 157.080 | vss | 0.000 |
| Filler edge band nwell3, both sides | NWell 31/0 | y 166.230 to 167.770 | vdd (by abutment) | 0.240 |
| Filler edge band nwell3, both sides | Metal1 8/0 | y 166.920 to 167.080 | vdd (by abutment) | 0.000 |
| Filler edge band iovss1, both sides | Metal3 30/0, Metal4 50/0, Metal5 67/0 | y 7.000 to 32.500 | iovss | 0.000 |
| Filler edge band iovss1, both sides | TopMetal1 126/0 | y 7.000 to 32.500 | iovss | 0.340 |
| Filler edge band iovss1, both sides | TopMetal2 134/0 | y 8.500 to 31.000 | iovss | 0.500 |
| Filler edge band iovss2, both sides | Metal3 30/0, Metal4 50/0, Metal5 67/0 | y 34.500 to 60.000 | iovss | 0.000 |
| Filler edge band iovss2, both sides | TopMetal1 126/0 | y 34.500 to 60.000 | iovss | 0.340 |
| Filler edge band iovss2, both sides | TopMetal2 134/0 | y 36.000 to 58.500 | iovss | 0.500 |
| Filler edge band iovdd1, both sides | Metal3 30/0, Metal4 50/0, Metal5 67/0 | y 66.000 to 91.500 | iovdd | 0.000 |
| Filler edge band iovdd1, both sides | TopMetal1 126/0 | y 66.000 to 91.500 | iovdd | 0.340 |
| Filler edge band iovdd1, both sides | TopMetal2 134/0 | y 67.500 to 90.000 | iovdd | 0.500 |
| Filler edge band iovdd2, both sides | Metal3 30/0, Metal4 50/0, Metal5 67/0 | y 93.500 to 119.000 | iovdd | 0.000 |
| Filler edge band iovdd2, both sides | TopMetal1 126/0 | y 93.500 to 119.000 | iovdd | 0.340 |
| Filler edge band iovdd2, both sides | TopMetal2 134/0 | y 95.000 to 117.500 | iovdd | 0.500 |
| Filler edge band iovss3, both sides | Metal3 30/0, Metal4 50/0, Metal5 67/0 | y 126.000 to 134.000 | iovss | 0.000 |
| Filler edge band iovss3, both sides | TopMetal1 126/0 | y 126.000 to 134.000 | iovss | 0.340 |
| Filler edge band iovss3, both sides | TopMetal2 134/0 | y 127.500 to 132.500 | iovss | 0.500 |
| Filler edge band vdd1, both sides | Metal4 50/0 | y 140.000 to 155.800 | vdd | 0.000 |
| Filler edge band vdd1, both sides | Metal5 67/0 | y 140.000 to 158.000 | vdd | 0.000 |
| Filler edge band vdd1, both sides | TopMetal1 126/0 | y 140.000 to 158.000 | vdd | 0.340 |
| Filler edge band vss1, both sides | Metal3 30/0 | y 140.000 to 158.000 | vss | 0.000 |
| Filler edge band vdd2, both sides | Metal3 30/0 | y 160.000 to 178.000 | vdd | 0.000 |
| Filler edge band vss2, both sides | Metal4 50/0 | y 162.200 to 178.000 | vss | 0.000 |
| Filler edge band vss2, both sides | Metal5 67/0 | y 160.000 to 178.000 | vss | 0.000 |
| Filler edge band vss2, both sides | TopMetal1 126/0 | y 160.000 to 178.000 | vss | 0.340 |
| sg13g2_IOPadAnalog nwell1, both sides | Activ 1/0 | y 6.000 to 61.000 | iovdd (by abutment) | 0.000 |
| sg13g2_IOPadAnalog pplus1, both sides | Activ 1/0, Substrate 40/0 | y 65.000 to 84.260 | iovss | 0.000 |
| sg13g2_IOPadAnalog pplus1, both sides | Activ 1/0, Substrate 40/0 | y 84.510 to 139.920 | iovss | 0.000 |
| sg13g2_IOPadAnalog nwell2, both sides | Activ 1/0 | y 148.350 to 148.650 | iovdd | 0.000 |
| sg13g2_IOPadAnalog nwell3, both sides | Activ 1/0 | y 166.850 to 167.150 | vdd | 0.000 |
| sg13g2_IOPadIOVdd nwell1, both sides | NWell 31/0 | y 5.380 to 64.160 | iovdd | 0.620 |
| sg13g2_IOPadIOVdd nwell1, both sides | Activ 1/0, Metal1 8/0 | y 6.000 to 63.540 | iovdd | 0.000 |
| sg13g2_IOPadIOVdd pplus1, both sides | Activ 1/0, Metal1 8/0 | y 65.000 to 140.170 | iovss | 0.000 |
| sg13g2_IOPadIOVdd nwell2, both sides | NWell 31/0 | y 147.730 to 149.270 | iovdd | 0.620 |
| sg13g2_IOPadIOVdd nwell2, both sides | Activ 1/0 | y 148.350 to 148.650 | iovdd | 0.000 |
| sg13g2_IOPadIOVdd nwell2, both sides | Metal1 8/0 | y 148.420 to 148.580 | iovdd | 0.000 |
| sg13g2_IOPadIOVdd pplus2, both sides | Activ 1/0 | y 156.850 to 157.150 | vss | 0.000 |
| sg13g2_IOPadIOVdd pplus2, both sides | Metal1 8/0 | y 156.920 to 157.080 | vss | 0.000 |
| sg13g2_IOPadIOVdd nwell3, both sides | NWell 31/0 | y 166.230 to 167.770 | vdd | 0.620 |
| sg13g2_IOPadIOVdd nwell3, both sides | Activ 1/0 | y 166.850 to 167.150 | vdd | 0.000 |
| sg13g2_IOPadIOVdd nwell3, both sides | Metal1 8/0 | y 166.920 to 167.080 | vdd | 0.000 |
| sg13g2_IOPadIOVss iovss2, left side | Metal2 10/0 | y 44.380 to 63.000 | iovss | 0.000 |
| sg13g2_IOPadVdd nwell1, both sides | NWell 31/0 | y 5.380 to 64.160 | iovdd (by abutment) | 0.620 |
| sg13g2_IOPadVdd nwell1, both sides | Activ 1/0, Metal1 8/0 | y 6.000 to 63.540 | iovdd (by abutment) | 0.000 |
| sg13g2_IOPadVdd pplus1, both sides | Activ 1/0, Metal1 8/0 | y 65.000 to 140.170 | iovss | 0.000 |
| sg13g2_IOPadVdd nwell2, both sides | NWell 31/0 | y 147.730 to 149.270 | iovdd | 0.620 |
| sg13g2_IOPadVdd nwell2, both sides | Activ 1/0 | y 148.350 to 148.650 | iovdd | 0.000 |
| sg13g2_IOPadVdd nwell2, both sides | Metal1 8/0 | y 148.420 to 148.580 | iovdd | 0.000 |
| sg13g2_IOPadVdd pplus2, both sides | Activ 1/0 | y 156.850 to 157.150 | vss | 0.000 |
| sg13g2_IOPadVdd pplus2, both sides | Metal1 8/0 | y 156.920 to 157.080 | vss | 0.000 |
| sg13g2_IOPadVdd nwell3, both sides | NWell 31/0 | y 166.230 to 167.770 | vdd | 0.620 |
| sg13g2_IOPadVdd nwell3, both sides | Activ 1/0 | y 166.850 to 167.150 | vdd | 0.000 |
| sg13g2_IOPadVdd nwell3, both sides | Metal1 8/0 | y 166.920 to 167.080 | vdd | 0.000 |
<!-- padring table end -->

Note that the filler differs from the pads at its edges. Its wells reach less far past the edge, its TopMetal1 and TopMetal2 reach past the edge where the pads stop on it, and its N+ tap strap is split in two with no Activ at the edge. The template pad's bands are the ones our cells repeat.
