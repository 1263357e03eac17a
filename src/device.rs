use crate::geom::{cut_row, microns, snap_down, snap_up, Rect};
use crate::layout::Shape;
use crate::tech::*;

/// One MOS segment: its own diffusion, `fingers` gates of length `l` and width `w`, in nm.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct MosParams {
    pub kind: MosType,
    pub w: i64,
    pub l: i64,
    pub fingers: i64,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Terminal {
    Source,
    Drain,
}

/// A vertical met1 strap over one source or drain column, ready to be carried to a trunk.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Strap {
    pub terminal: Terminal,
    pub rect: Rect,
}

/// A drawn segment in its own frame: diffusion from (0, 0) to (diff width, w).
#[derive(Clone, Debug)]
pub struct Segment {
    pub params: MosParams,
    pub shapes: Vec<Shape>,
    pub diff: Rect,
    /// Gate regions (poly over diffusion), one per finger.
    pub gates: Vec<Rect>,
    /// Source and drain straps in met1, from left to right.
    pub straps: Vec<Strap>,
    /// The gate's met1 stub above the poly bar; its top is extended by the compiler.
    pub gate_stub: Rect,
}

// SEGMENT GEOMETRY
/// Source or drain at either end: contact enclosure, contact, contact to gate.
const END_DIFF: i64 = LICON_DIFF_ENCLOSURE_ONE + LICON_SIZE + LICON_GATE_SPACE;
/// Source or drain between two fingers.
const MID_DIFF: i64 = LICON_GATE_SPACE + LICON_SIZE + LICON_GATE_SPACE;
/// Gap from the diffusion's top edge to the poly bar that joins the fingers. It keeps the
/// gate's met1 a full met1 space above the source and drain straps, which end 60 nm past
/// their last mcon and so can reach 100 nm above the diffusion.
pub const POLY_BAR_GAP: i64 = 250;
/// The poly bar holds one row of contacts with the licon.8 enclosure above and below.
pub const POLY_BAR_HEIGHT: i64 = LICON_SIZE + 2 * LICON_POLY_ENCLOSURE;
/// Widths of the met1 straps and the met2 trunks: a via1 with its via.4a and m2.4 enclosure.
pub const STRAP_WIDTH: i64 = VIA1_SIZE + 2 * MET1_VIA1_ENCLOSURE;
pub const TRUNK_WIDTH: i64 = VIA1_SIZE + 2 * MET2_VIA1_ENCLOSURE;

impl MosParams {
    pub fn diff_width(&self) -> i64 {
        2 * END_DIFF + self.fingers * self.l + (self.fingers - 1) * MID_DIFF
    }

    fn gate_x(&self, finger: i64) -> i64 {
        END_DIFF + finger * (self.l + MID_DIFF)
    }

    /// Centre of source/drain column `index` (0 ..= fingers).
    fn contact_center(&self, index: i64) -> i64 {
        if index == 0 {
            LICON_DIFF_ENCLOSURE_ONE + LICON_SIZE / 2
        } else {
            self.gate_x(index - 1) + self.l + LICON_GATE_SPACE + LICON_SIZE / 2
        }
    }

    /// Highest point of the segment's own drawing above the diffusion (the poly bar).
    pub fn top_extent(&self) -> i64 {
        self.w + POLY_BAR_GAP + POLY_BAR_HEIGHT
    }

    /// Lowest point below the diffusion (the poly end cap).
    pub fn bottom_extent(&self) -> i64 {
        -POLY_GATE_EXTENSION
    }

    /// Drawn drain and source junctions of the segment, as the model takes them: area in nm2
    /// and perimeter in nm of every diffusion column on each terminal, the gate edges included.
    /// Columns alternate source and drain from the left, as the straps do.
    pub fn junctions(&self) -> Junctions {
        let mut junctions = Junctions::default();
        for index in 0..=self.fingers {
            let width = if index == 0 || index == self.fingers { END_DIFF } else { MID_DIFF };
            let (area, perimeter) = (width * self.w, 2 * (width + self.w));
            if index % 2 == 0 {
                junctions.source_area += area;
                junctions.source_perimeter += perimeter;
            } else {
                junctions.drain_area += area;
                junctions.drain_perimeter += perimeter;
            }
        }
        junctions
    }
}

/// AD, AS, PD and PS of one segment, in nm2 and nm.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct Junctions {
    pub drain_area: i64,
    pub source_area: i64,
    pub drain_perimeter: i64,
    pub source_perimeter: i64,
}

/// Draws diffusion, poly, contacts, li1 and met1 of one segment. Implants, the LVT marker
/// and the n-well are drawn once over a whole group, so they are left out here.
pub fn mos_segment(params: MosParams) -> Segment {
    let MosParams { w, l, fingers, .. } = params;
    let mut shapes = Vec::new();
    let mut push = |layer: Layer, rect: Rect| shapes.push(Shape { layer, rect });

    let diff = Rect::new(0, 0, params.diff_width(), w);
    push(DIFF, diff);

    // Gates and the poly bar above them
    let bar_y0 = w + POLY_BAR_GAP;
    let bar_y1 = bar_y0 + POLY_BAR_HEIGHT;
    let mut gates = Vec::new();
    for finger in 0..fingers {
        let x0 = params.gate_x(finger);
        push(POLY, Rect::new(x0, -POLY_GATE_EXTENSION, x0 + l, bar_y0));
        gates.push(Rect::new(x0, 0, x0 + l, w));
    }
    let gates_x0 = params.gate_x(0);
    let gates_x1 = params.gate_x(fingers - 1) + l;
    let min_bar = LICON_SIZE + 2 * LICON_POLY_ENCLOSURE_ONE;
    let bar_center = snap_down((gates_x0 + gates_x1) / 2);
    let (bar_x0, bar_x1) = if gates_x1 - gates_x0 >= min_bar {
        (gates_x0, gates_x1)
    } else {
        let x0 = bar_center - snap_up(min_bar / 2);
        (x0, x0 + 2 * snap_up(min_bar / 2))
    };
    push(POLY, Rect::new(bar_x0, bar_y0, bar_x1, bar_y1));

    // Poly contacts, npc, li1 and the gate's mcon
    let contact_y0 = bar_y0 + LICON_POLY_ENCLOSURE;
    let contact_y1 = contact_y0 + LICON_SIZE;
    let cuts = cut_row(
        bar_x0 + LICON_POLY_ENCLOSURE_ONE,
        bar_x1 - LICON_POLY_ENCLOSURE_ONE,
        LICON_SIZE,
        LICON_SPACE,
    );
    for x0 in &cuts {
        push(LICON, Rect::new(*x0, contact_y0, x0 + LICON_SIZE, contact_y1));
    }
    let cuts_x0 = cuts[0];
    let cuts_x1 = cuts[cuts.len() - 1] + LICON_SIZE;
    push(NPC, Rect::new(cuts_x0, contact_y0, cuts_x1, contact_y1).grow(NPC_LICON_ENCLOSURE));
    // li.5 asks for 80 nm past the contacts; 90 nm keeps a one-contact bar above li.6's area
    let li_overhang = LI_LICON_ENCLOSURE_ONE + 10;
    push(LI, Rect::new(cuts_x0 - li_overhang, contact_y0, cuts_x1 + li_overhang, contact_y1));
    let stub_x = bar_center;
    push(MCON, Rect::new(stub_x - MCON_SIZE / 2, contact_y0, stub_x - MCON_SIZE / 2 + MCON_SIZE, contact_y1));
    let gate_stub = Rect::new(
        stub_x - STRAP_WIDTH / 2,
        contact_y0 - MET1_MCON_ENCLOSURE_ONE,
        stub_x - STRAP_WIDTH / 2 + STRAP_WIDTH,
        contact_y1 + MET1_MCON_ENCLOSURE_ONE,
    );

    // Source and drain columns
    let mut straps = Vec::new();
    // Magic's licon.5c counts a thin-oxide gate as diffusion around a contact but not a native
    // one, so a native segment's contacts keep licon.5c along the column too, as the kit's
    // generator draws them (diff_surround).
    let column_end = if params.kind.is_thick() { LICON_DIFF_ENCLOSURE_ONE } else { LICON_DIFF_ENCLOSURE };
    let licon_cuts = cut_row(column_end, w - column_end, LICON_SIZE, LICON_SPACE);
    let li_y0 = licon_cuts[0] - LI_LICON_ENCLOSURE_ONE;
    let li_y1 = licon_cuts[licon_cuts.len() - 1] + LICON_SIZE + LI_LICON_ENCLOSURE_ONE;
    let mcon_cuts = cut_row(li_y0, li_y1, MCON_SIZE, MCON_SPACE);
    for index in 0..=fingers {
        let center = params.contact_center(index);
        let x0 = center - LICON_SIZE / 2;
        for y0 in &licon_cuts {
            push(LICON, Rect::new(x0, *y0, x0 + LICON_SIZE, y0 + LICON_SIZE));
        }
        push(LI, Rect::new(x0, li_y0, x0 + LI_WIDTH, li_y1));
        for y0 in &mcon_cuts {
            push(MCON, Rect::new(x0, *y0, x0 + MCON_SIZE, y0 + MCON_SIZE));
        }
        let strap = Rect::new(
            center - STRAP_WIDTH / 2,
            mcon_cuts[0] - MET1_MCON_ENCLOSURE_ONE,
            center - STRAP_WIDTH / 2 + STRAP_WIDTH,
            mcon_cuts[mcon_cuts.len() - 1] + MCON_SIZE + MET1_MCON_ENCLOSURE_ONE,
        );
        let terminal = if index % 2 == 0 { Terminal::Source } else { Terminal::Drain };
        straps.push(Strap { terminal, rect: strap });
    }

    Segment {
        params,
        shapes,
        diff,
        gates,
        straps,
        gate_stub,
    }
}

/// Implants and the LVT marker over a group of segments whose diffusions span `diffs`. The
/// native device's group also carries the thick oxide (HVI), the MV n-diffusion's tip implant
/// (HVNTM) and the native FET's ID mark (LVID), as Magic writes them for nfet_03v3_nvt; its
/// LVTN is the native implant. Poly must not straddle HVI (hvpoly.14), so HVI covers the poly
/// of every segment, its end caps and bars included, with HVI's enclosure of the diffusion.
pub fn group_implants(params: MosParams, diffs: Rect) -> Vec<Shape> {
    let kind = params.kind;
    let mut shapes = vec![
        Shape {
            layer: kind.diff_implant(),
            rect: diffs.grow(IMPLANT_DIFF_ENCLOSURE),
        },
        Shape {
            layer: LVTN,
            rect: diffs.grow(LVTN_GATE_ENCLOSURE),
        },
    ];
    if kind.is_thick() {
        let poly = Rect::new(diffs.x0, diffs.y0 + params.bottom_extent(), diffs.x1, diffs.y1 - params.w + params.top_extent());
        shapes.push(Shape { layer: HVI, rect: poly.union(&diffs).grow(HVI_DIFF_ENCLOSURE) });
        shapes.push(Shape { layer: HVNTM, rect: diffs.grow(HVNTM_DIFF_ENCLOSURE) });
        shapes.push(Shape { layer: LVID, rect: diffs.grow(LVID_GATE_ENCLOSURE) });
    }
    shapes
}

// TAPS
/// Width of a contacted tap strip: one licon with the licon.5c enclosure on both sides.
pub const TAP_WIDTH: i64 = LICON_SIZE + 2 * LICON_DIFF_ENCLOSURE_ONE;
/// Width of the met1 over a tap strip: one mcon with the m1.5 enclosure on both sides.
pub const TAP_MET1_WIDTH: i64 = MCON_SIZE + 2 * MET1_MCON_ENCLOSURE_ONE;

/// A straight contacted tap strip along `rect` (its short side is TAP_WIDTH). `cut_span` is the
/// part of its length where contacts may go, so that two strips can meet at a ring corner
/// without their contacts crowding each other.
pub fn tap_strip(kind: MosType, rect: Rect, cut_span: (i64, i64)) -> Vec<Shape> {
    let mut shapes = vec![
        Shape { layer: TAP, rect },
        Shape {
            layer: kind.tap_implant(),
            rect: rect.grow(IMPLANT_DIFF_ENCLOSURE),
        },
    ];
    let horizontal = rect.width() >= rect.height();
    let across_center = if horizontal { rect.center().y } else { rect.center().x };
    let (start, end) = cut_span;
    let licons = cut_row(start, end, LICON_SIZE, LICON_SPACE);
    let li_start = licons[0] - LI_LICON_ENCLOSURE_ONE;
    let li_end = licons[licons.len() - 1] + LICON_SIZE + LI_LICON_ENCLOSURE_ONE;
    let mcons = cut_row(li_start, li_end, MCON_SIZE, MCON_SPACE);
    let met1_start = mcons[0] - MET1_MCON_ENCLOSURE_ONE;
    let met1_end = mcons[mcons.len() - 1] + MCON_SIZE + MET1_MCON_ENCLOSURE_ONE;
    let across = |along0: i64, along1: i64, width: i64| {
        let low = across_center - width / 2;
        if horizontal {
            Rect::new(along0, low, along1, low + width)
        } else {
            Rect::new(low, along0, low + width, along1)
        }
    };
    for edge in licons {
        shapes.push(Shape { layer: LICON, rect: across(edge, edge + LICON_SIZE, LICON_SIZE) });
    }
    shapes.push(Shape { layer: LI, rect: across(li_start, li_end, LI_WIDTH) });
    for edge in mcons {
        shapes.push(Shape { layer: MCON, rect: across(edge, edge + MCON_SIZE, MCON_SIZE) });
    }
    shapes.push(Shape { layer: MET1, rect: across(met1_start, met1_end, TAP_MET1_WIDTH) });
    shapes
}

/// A closed tap ring whose inside edge is `inner`: p+ tap for n-channel groups, n+ tap in the
/// n-well for p-channel groups. Returns its shapes and the four met1 sides, which carry the rail.
pub fn guard_ring(kind: MosType, inner: Rect) -> (Vec<Shape>, Vec<Rect>) {
    let outer = inner.grow(TAP_WIDTH);
    let sides = |width: i64| -> Vec<Rect> {
        let inset = (TAP_WIDTH - width) / 2;
        let frame_outer = outer.grow(-inset);
        let frame_inner = inner.grow(inset);
        vec![
            Rect::new(frame_outer.x0, frame_outer.y0, frame_outer.x1, frame_inner.y0),
            Rect::new(frame_outer.x0, frame_inner.y1, frame_outer.x1, frame_outer.y1),
            Rect::new(frame_outer.x0, frame_inner.y0, frame_inner.x0, frame_inner.y1),
            Rect::new(frame_inner.x1, frame_inner.y0, frame_outer.x1, frame_inner.y1),
        ]
    };
    let mut shapes = Vec::new();
    for rect in sides(TAP_WIDTH) {
        shapes.push(Shape { layer: TAP, rect });
    }
    let implant_outer = outer.grow(IMPLANT_DIFF_ENCLOSURE);
    let implant_inner = inner.grow(-IMPLANT_DIFF_ENCLOSURE);
    for rect in [
        Rect::new(implant_outer.x0, implant_outer.y0, implant_outer.x1, implant_inner.y0),
        Rect::new(implant_outer.x0, implant_inner.y1, implant_outer.x1, implant_outer.y1),
        Rect::new(implant_outer.x0, implant_inner.y0, implant_inner.x0, implant_inner.y1),
        Rect::new(implant_inner.x1, implant_inner.y0, implant_outer.x1, implant_inner.y1),
    ] {
        shapes.push(Shape { layer: kind.tap_implant(), rect });
    }
    for rect in sides(LI_WIDTH) {
        shapes.push(Shape { layer: LI, rect });
    }
    let met1 = sides(TAP_MET1_WIDTH);
    for rect in &met1 {
        shapes.push(Shape { layer: MET1, rect: *rect });
    }

    // Contacts: the bottom and top sides run corner to corner, the left and right sides stop
    // a contact space short of them. The li of a run is no wider than its licons, so li.5 needs
    // the li to reach past the run's end contacts, whatever the ring's length.
    let licon_end = LICON_TAP_ENCLOSURE_ONE.max((TAP_WIDTH - LI_WIDTH) / 2 + LI_LICON_ENCLOSURE_ONE);
    let cuts = |size: i64, space: i64, end: i64, shapes: &mut Vec<Shape>, layer: Layer| {
        let across_low = outer.y0 + (TAP_WIDTH - size) / 2;
        let across_high = inner.y1 + (TAP_WIDTH - size) / 2;
        for x0 in cut_row(outer.x0 + end, outer.x1 - end, size, space) {
            shapes.push(Shape { layer, rect: Rect::new(x0, across_low, x0 + size, across_low + size) });
            shapes.push(Shape { layer, rect: Rect::new(x0, across_high, x0 + size, across_high + size) });
        }
        let side_start = across_low + size + space;
        let side_end = across_high - space;
        let left = outer.x0 + (TAP_WIDTH - size) / 2;
        let right = inner.x1 + (TAP_WIDTH - size) / 2;
        for y0 in cut_row(side_start, side_end, size, space) {
            shapes.push(Shape { layer, rect: Rect::new(left, y0, left + size, y0 + size) });
            shapes.push(Shape { layer, rect: Rect::new(right, y0, right + size, y0 + size) });
        }
    };
    cuts(LICON_SIZE, LICON_SPACE, licon_end, &mut shapes, LICON);
    cuts(MCON_SIZE, MCON_SPACE, LICON_TAP_ENCLOSURE_ONE, &mut shapes, MCON);

    if kind.is_pmos() {
        shapes.push(Shape {
            layer: NWELL,
            rect: outer.grow(NWELL_NTAP_ENCLOSURE),
        });
    }
    (shapes, met1)
}

/// A tap row across the inside of a guard ring whose inside edge is `inner`, centred at `y`:
/// a contacted strip of the ring's tap type, a diffusion space clear of the ring's sides, with
/// its implant run out into the ring's and its met1 out onto the ring's met1 sides. Returns
/// its shapes and its met1, which carries the rail.
pub fn tap_row(kind: MosType, inner: Rect, y: i64) -> (Vec<Shape>, Rect) {
    let half = TAP_WIDTH / 2;
    let strip = Rect::new(inner.x0 + DIFF_SPACE, y - half, inner.x1 - DIFF_SPACE, y - half + TAP_WIDTH);
    let cuts = (strip.x0 + LICON_TAP_ENCLOSURE_ONE, strip.x1 - LICON_TAP_ENCLOSURE_ONE);
    let mut shapes = tap_strip(kind, strip, cuts);

    // The strip's own implant stops 20 nm short of the ring's, too close for nsd.2 and psd.2
    shapes.push(Shape {
        layer: kind.tap_implant(),
        rect: Rect::new(inner.x0, strip.y0 - IMPLANT_DIFF_ENCLOSURE, inner.x1, strip.y1 + IMPLANT_DIFF_ENCLOSURE),
    });
    let inset = (TAP_WIDTH - TAP_MET1_WIDTH) / 2;
    let met1 = Rect::new(
        inner.x0 - TAP_WIDTH + inset,
        y - TAP_MET1_WIDTH / 2,
        inner.x1 + TAP_WIDTH - inset,
        y - TAP_MET1_WIDTH / 2 + TAP_MET1_WIDTH,
    );
    shapes.push(Shape { layer: MET1, rect: met1 });
    (shapes, met1)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn params(w: i64, l: i64, fingers: i64) -> MosParams {
        MosParams { kind: MosType::NfetLvt, w, l, fingers }
    }

    #[test]
    fn segment_is_on_grid() {
        for (w, l, fingers) in [(6000, 2000, 1), (420, 150, 1), (425, 155, 3), (3000, 1000, 2)] {
            let segment = mos_segment(params(w, l, fingers));
            for shape in &segment.shapes {
                assert!(shape.rect.on_grid(), "{:?} {:?} off grid", shape.layer, shape.rect);
            }
        }
    }

    #[test]
    fn straps_alternate_source_and_drain() {
        let segment = mos_segment(params(1000, 500, 3));
        let terminals: Vec<Terminal> = segment.straps.iter().map(|strap| strap.terminal).collect();
        assert_eq!(
            terminals,
            vec![Terminal::Source, Terminal::Drain, Terminal::Source, Terminal::Drain]
        );
        assert_eq!(segment.gates.len(), 3);
    }

    #[test]
    fn contacts_keep_licon_11_from_gate() {
        let segment = mos_segment(params(2000, 150, 2));
        for shape in segment.shapes.iter().filter(|shape| shape.layer == LICON && shape.rect.y1 <= 2000) {
            for gate in &segment.gates {
                let gap = (gate.x0 - shape.rect.x1).max(shape.rect.x0 - gate.x1);
                assert!(gap >= LICON_GATE_SPACE, "contact {:?} is {} nm from gate", shape.rect, gap);
            }
        }
    }

    #[test]
    fn gate_met1_clears_straps() {
        for w in [420, 425, 430, 6000] {
            let segment = mos_segment(params(w, 150, 1));
            for strap in &segment.straps {
                assert!(segment.gate_stub.y0 - strap.rect.y1 >= MET1_SPACE);
            }
        }
    }

    #[test]
    fn poly_bar_li_meets_li_area() {
        let segment = mos_segment(params(420, 150, 1));
        let bar_li = segment
            .shapes
            .iter()
            .filter(|shape| shape.layer == LI && shape.rect.y0 > 420)
            .map(|shape| shape.rect.area())
            .next()
            .unwrap();
        assert!(bar_li > LI_AREA);
    }

    // By hand for a 6/2 segment: each end column is licon.5c 60 + licon.1 170 + licon.11 55 =
    // 285 nm wide, so 0.285 x 6 = 1.71 um2 and 2 x (0.285 + 6) = 12.57 um on each terminal.
    #[test]
    fn one_finger_junctions_by_hand() {
        let junctions = params(6000, 2000, 1).junctions();
        assert_eq!(junctions, Junctions { drain_area: 1_710_000, source_area: 1_710_000, drain_perimeter: 12_570, source_perimeter: 12_570 });
    }

    // Three fingers of 8 um: the columns are source (end, 285 nm), drain (280 nm), source
    // (280 nm) and drain (end, 285 nm) from the left.
    #[test]
    fn three_finger_junctions_split_ends_and_middles() {
        let junctions = params(8000, 2000, 3).junctions();
        assert_eq!(junctions.source_area, (285 + 280) * 8000);
        assert_eq!(junctions.drain_area, (280 + 285) * 8000);
        assert_eq!(junctions.source_perimeter, 2 * (285 + 8000) + 2 * (280 + 8000));
        assert_eq!(junctions.drain_perimeter, junctions.source_perimeter);
        let two = params(8000, 2000, 2).junctions();
        assert_eq!((two.source_area, two.drain_area), (2 * 285 * 8000, 280 * 8000));
    }

    /// Magic's licon.5c does not count a native gate as diffusion round a contact, so the
    /// native columns keep it at their ends; thin ones keep licon.5a there.
    #[test]
    fn native_contacts_keep_licon_5c_along_their_column() {
        for (kind, end) in [(MosType::NfetNvt, LICON_DIFF_ENCLOSURE_ONE), (MosType::NfetLvt, LICON_DIFF_ENCLOSURE)] {
            for w in [420, 700, 1000, 4000, 10_000] {
                let segment = mos_segment(MosParams { kind, w, l: 500, fingers: 1 });
                let cuts: Vec<&Rect> = segment.shapes.iter().filter(|shape| shape.layer == LICON && shape.rect.y1 <= w).map(|shape| &shape.rect).collect();
                let low = cuts.iter().map(|cut| cut.y0).min().unwrap();
                let high = cuts.iter().map(|cut| cut.y1).max().unwrap();
                assert!(low >= end && w - high >= end, "{:?} w {}: cuts from {} to {}", kind, w, low, high);
                if w >= 1000 {
                    assert!(low - end < LICON_SIZE + LICON_SPACE, "{:?} w {}: first cut at {}", kind, w, low);
                }
            }
        }
    }

    #[test]
    fn native_junctions_are_drawn_as_thin_ones() {
        let thick = MosParams { kind: MosType::NfetNvt, w: 4000, l: 500, fingers: 1 }.junctions();
        assert_eq!(thick, params(4000, 500, 1).junctions());
        assert_eq!((thick.drain_area, thick.drain_perimeter), (1_140_000, 8570));
    }

    #[test]
    fn junctions_follow_the_drawn_diffusion() {
        let segment = mos_segment(params(4000, 2000, 1));
        let junctions = segment.params.junctions();
        let gate_area: i64 = segment.gates.iter().map(|gate| gate.width() * gate.height()).sum();
        assert_eq!(junctions.drain_area + junctions.source_area + gate_area, segment.diff.width() * segment.diff.height());
    }

    #[test]
    fn ring_is_closed() {
        let inner = Rect::new(0, 0, 10_000, 8_000);
        let (shapes, met1) = guard_ring(MosType::NfetLvt, inner);
        let taps: Vec<Rect> = shapes.iter().filter(|shape| shape.layer == TAP).map(|shape| shape.rect).collect();
        let outer = inner.grow(TAP_WIDTH);
        for corner in [
            Rect::new(outer.x0, outer.y0, inner.x0, inner.y0),
            Rect::new(inner.x1, outer.y0, outer.x1, inner.y0),
            Rect::new(outer.x0, inner.y1, inner.x0, outer.y1),
            Rect::new(inner.x1, inner.y1, outer.x1, outer.y1),
        ] {
            assert!(taps.iter().any(|tap| tap.contains(&corner)), "tap corner {:?} open", corner);
            assert!(met1.iter().any(|side| side.contains(&corner)), "met1 corner {:?} open", corner);
        }
        // Each side touches the next one.
        for (side, next) in [(0, 2), (2, 1), (1, 3), (3, 0)] {
            let (a, b) = (met1[side], met1[next]);
            assert!(a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1);
        }
    }
}

// PASSIVES
use crate::layout::{finish, Built, Cell, PortUse};

/// Most unit plates along either side of a MIM array. Sixteen of the largest span about
/// 500 um, more than the op amp's whole area budget.
pub const MIM_MAX_UNITS: i64 = 16;
/// Most segments of a resistor. 64 segments of 0.35 by 50 um make about 3.2 Mohm, over twice
/// the bias generator's largest resistor.
pub const RES_MAX_SEGMENTS: i64 = 64;
/// Gap between unit plates. capm.2a allows 840 nm on a shared bottom plate, but then the top
/// plates are 990 nm apart and the two ends of a strap that lie within 400 nm of a plate come
/// closer than the 400 nm of Magic's met4.5a. At capm.2b's 1200 nm, which the kit's generator
/// also uses, they are 550 nm apart.
pub const MIM_UNIT_SPACE: i64 = CAPM_PLATE_SPACE;
/// Met4 strap between neighbouring top plates, narrower than the smallest plate.
pub const MIM_STRAP_WIDTH: i64 = 1000;
/// Poly beyond the resistor body at each end: the contact slot and its li.5 enclosure. Magic
/// checks it as 2160 nm, because its contact reaches RES_CONTACT_REACH into the body.
pub const RES_HEAD_LENGTH: i64 = RES_LICON_LENGTH + LI_LICON_ENCLOSURE_ONE;

/// A MIM capacitor sky130_fd_pr__cap_mim_m3_1 of `rows` by `columns` unit plates, each `w` by
/// `l` of capm in nm, joined in parallel.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct MimParams {
    pub w: i64,
    pub l: i64,
    pub rows: i64,
    pub columns: i64,
}

/// A res_high_po resistor of `segments` strips of width `w` and body length `l` in nm, joined
/// in series.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct ResParams {
    pub w: i64,
    pub l: i64,
    pub segments: i64,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Passive {
    Mim(MimParams),
    Res(ResParams),
}

impl MimParams {
    pub fn name(&self) -> String {
        format!("mim_m3_w{}_l{}_{}x{}", self.w, self.l, self.rows, self.columns)
    }
}

impl ResParams {
    pub fn name(&self) -> String {
        format!("res_hpo_w{}_l{}_s{}", self.w, self.l, self.segments)
    }
}

impl Passive {
    pub fn name(&self) -> String {
        match self {
            Passive::Mim(params) => params.name(),
            Passive::Res(params) => params.name(),
        }
    }

    /// The cell with its netlist; `source` names the description in the netlist's header.
    pub fn build(&self, source: &str) -> Result<Built, String> {
        match self {
            Passive::Mim(params) => mim_cell(*params, source),
            Passive::Res(params) => res_cell(*params, source),
        }
    }
}

/// As many cuts as fit in `area`, in rows and columns, centred.
fn cut_grid(area: Rect, size: i64, space: i64) -> Vec<Rect> {
    let columns = cut_row(area.x0, area.x1, size, space);
    let rows = cut_row(area.y0, area.y1, size, space);
    rows.iter()
        .flat_map(|y0| columns.iter().map(move |x0| Rect::new(*x0, *y0, x0 + size, y0 + size)))
        .collect()
}

// MIM CAPACITOR
/// One unit plate with the lower left corner of its capm at (x, y): the capm, the via3 array
/// on it and the met4 top plate over them. Returns the shapes and the top plate. The met3
/// bottom plate is drawn once under the whole array.
pub fn mim_unit(params: &MimParams, x: i64, y: i64) -> (Vec<Shape>, Rect) {
    let capm = Rect::new(x, y, x + params.w, y + params.l);
    let mut shapes = vec![Shape { layer: CAPM, rect: capm }];
    for via in cut_grid(capm.grow(-CAPM_VIA3_ENCLOSURE), VIA3_SIZE, VIA3_SPACE) {
        shapes.push(Shape { layer: VIA3, rect: via });
    }
    let plate = capm.grow(MET4_VIA3_ENCLOSURE - CAPM_VIA3_ENCLOSURE);
    shapes.push(Shape { layer: MET4, rect: plate });
    (shapes, plate)
}

/// The MIM array: unit plates on one met3 bottom plate, their top plates joined by met4
/// straps along every row and column. Ports TOP (met4) and BOT (met3), top plate first as the
/// kit's device has it. Every met4 shape is part of TOP and the met3 plate is BOT, so all of
/// them are pins.
pub fn mim_cell(params: MimParams, source: &str) -> Result<Built, String> {
    let MimParams { w, l, rows, columns } = params;
    let mut cell = Cell::new(params.name());
    let mut instances = Vec::new();

    // Unit plates, bottom row first
    let mut plates: Vec<Vec<Rect>> = Vec::new();
    for row in 0..rows {
        let mut line = Vec::new();
        for column in 0..columns {
            let (shapes, plate) = mim_unit(&params, column * (w + MIM_UNIT_SPACE), row * (l + MIM_UNIT_SPACE));
            cell.add_all(shapes);
            cell.add_pin("TOP", Metal::Met4, plate);
            line.push(plate);
            instances.push(format!(
                "XC{} TOP BOT {} W={} L={}",
                instances.len() + 1,
                MIM_MODEL,
                microns(w),
                microns(l)
            ));
        }
        plates.push(line);
    }

    // Straps between top plates
    let half = MIM_STRAP_WIDTH / 2;
    let mut straps = Vec::new();
    for line in &plates {
        for pair in line.windows(2) {
            let y = snap_down(pair[0].center().y);
            straps.push(Rect::new(pair[0].x1, y - half, pair[1].x0, y + half));
        }
    }
    for pair in plates.windows(2) {
        for (below, above) in pair[0].iter().zip(&pair[1]) {
            let x = snap_down(below.center().x);
            straps.push(Rect::new(x - half, below.y1, x + half, above.y0));
        }
    }
    for strap in straps {
        cell.add(MET4, strap);
        cell.add_pin("TOP", Metal::Met4, strap);
    }

    // Bottom plate
    let capms = Rect::bounding(cell.shapes_on(CAPM)).ok_or_else(|| format!("{}: no unit plate", cell.name))?;
    let bottom = capms.grow(MET3_CAPM_ENCLOSURE);
    cell.add(MET3, bottom);
    cell.add_pin("BOT", Metal::Met3, bottom);

    cell.ports = vec![("TOP".to_string(), PortUse::Signal), ("BOT".to_string(), PortUse::Signal)];
    finish(cell, &instances, "unit plate", source)
}

// POLY RESISTOR
/// One res_high_po strip with the left edge of its poly at x: the body (POLYRES) from y = 0
/// to l and a contact head below and above it, each with its slots, li1, mcons and a met1 pad
/// over the head. Returns the shapes and the two pads, bottom first.
pub fn res_strip(params: &ResParams, x: i64) -> (Vec<Shape>, [Rect; 2]) {
    let ResParams { w, l, .. } = *params;
    let mut shapes = Vec::new();
    let mut push = |layer: Layer, rect: Rect| shapes.push(Shape { layer, rect });

    let poly = Rect::new(x, -RES_HEAD_LENGTH, x + w, l + RES_HEAD_LENGTH);
    push(POLY, poly);
    push(POLYRES, Rect::new(x, 0, x + w, l));
    push(NPC, poly.grow(RES_NPC_ENCLOSURE));

    // Heads: slots flush with the body, li1 and met1 over them
    let slots = cut_row(x + LI_LICON_ENCLOSURE_ONE, x + w - LI_LICON_ENCLOSURE_ONE, RES_LICON_WIDTH, RES_LICON_SPACE);
    let mut pads = [Rect::new(0, 0, 0, 0); 2];
    for (end, (y0, y1)) in [(-RES_LICON_LENGTH, 0), (l, l + RES_LICON_LENGTH)].into_iter().enumerate() {
        for slot in &slots {
            push(LICON, Rect::new(*slot, y0, slot + RES_LICON_WIDTH, y1));
        }
        let pad = Rect::new(x, y0 - LI_LICON_ENCLOSURE_ONE, x + w, y1 + LI_LICON_ENCLOSURE_ONE);
        push(LI, pad);
        for mcon in cut_grid(pad.grow(-MET1_MCON_ENCLOSURE_ONE), MCON_SIZE, MCON_SPACE) {
            push(MCON, mcon);
        }
        push(MET1, pad);
        pads[end] = pad;
    }
    (shapes, pads)
}

/// The resistor: its segments side by side, joined in series by met1 over alternate heads,
/// between one dummy strip on each side, inside a p+ tap ring that is the body of every strip.
/// Ports A, B and VSS.
///
/// The dummies give the outer segments the same neighbours as the inner ones, so the poly
/// and implant edges of every segment are drawn alike and the series value carries no error
/// from the ends of the row. Each dummy has both heads on the ring, and the netlist lists it.
pub fn res_cell(params: ResParams, source: &str) -> Result<Built, String> {
    let ResParams { w, l, segments } = params;
    let model = res_high_po_model(w)
        .ok_or_else(|| format!("{} nm is not one of the kit's fixed widths for res_high_po", w))?;
    let mut cell = Cell::new(params.name());
    let strips = segments + 2;

    let mut pads: Vec<[Rect; 2]> = Vec::new();
    for index in 0..strips {
        let (shapes, strip_pads) = res_strip(&params, index * (w + RES_SPACE));
        cell.add_all(shapes);
        pads.push(strip_pads);
    }

    // Series joints: segment k (strip k + 1) meets the next one at its top head when k is even
    let mut nets = vec!["A".to_string()];
    for segment in 0..segments - 1 {
        let end = if segment % 2 == 0 { 1 } else { 0 };
        let (from, to) = (pads[segment as usize + 1][end], pads[segment as usize + 2][end]);
        cell.add(MET1, Rect::new(from.x0, from.y0, to.x1, to.y1));
        nets.push(format!("J{}", segment + 1));
    }
    nets.push("B".to_string());
    let a_pad = pads[1][0];
    let b_pad = pads[segments as usize][if segments % 2 == 1 { 1 } else { 0 }];
    cell.add_pin("A", Metal::Met1, a_pad);
    cell.add_pin("B", Metal::Met1, b_pad);

    // Implants and the ring
    let bodies = Rect::bounding(cell.shapes_on(POLY)).ok_or_else(|| format!("{}: no strip", cell.name))?;
    let inner = bodies.grow(RES_DIFF_SPACE);
    cell.add(RPM, bodies.grow(RPM_POLY_ENCLOSURE));
    cell.add(PSDM, inner);
    // The p+ ring of an n-channel group, which puts the substrate under the strips on VSS
    let (ring, ring_met1) = guard_ring(MosType::NfetLvt, inner);
    cell.add_all(ring);
    for rect in &ring_met1 {
        cell.add_pin("VSS", Metal::Met1, *rect);
    }

    // Dummies onto the ring's left and right sides
    for end in 0..2 {
        let left = pads[0][end];
        let right = pads[strips as usize - 1][end];
        cell.add(MET1, Rect::new(inner.x0 - TAP_WIDTH, left.y0, left.x1, left.y1));
        cell.add(MET1, Rect::new(right.x0, right.y0, inner.x1 + TAP_WIDTH, right.y1));
    }

    let mut instances = Vec::new();
    for (index, pair) in nets.windows(2).enumerate() {
        instances.push(format!("XR{} {} {} VSS {} L={}", index + 1, pair[0], pair[1], model, microns(l)));
    }
    for index in 1..=2 {
        instances.push(format!("XD{} VSS VSS VSS {} L={}", index, model, microns(l)));
    }

    cell.ports = vec![
        ("A".to_string(), PortUse::Signal),
        ("B".to_string(), PortUse::Signal),
        ("VSS".to_string(), PortUse::Ground),
    ];
    finish(cell, &instances, "strip, dummies included", source)
}

#[cfg(test)]
mod passive_tests {
    use super::*;

    fn res(w: i64, segments: i64) -> Built {
        res_cell(ResParams { w, l: 3050, segments }, "test").unwrap()
    }

    fn mim(rows: i64, columns: i64) -> Built {
        mim_cell(MimParams { w: 12_100, l: 12_100, rows, columns }, "test").unwrap()
    }

    fn pin(built: &Built, net: &str) -> Rect {
        built.cell.pins.iter().find(|pin| pin.net == net).unwrap().rect
    }

    #[test]
    fn names_follow_parameters() {
        assert_eq!(Passive::Mim(MimParams { w: 12_100, l: 12_000, rows: 2, columns: 3 }).name(), "mim_m3_w12100_l12000_2x3");
        assert_eq!(Passive::Res(ResParams { w: 350, l: 3050, segments: 2 }).name(), "res_hpo_w350_l3050_s2");
    }

    #[test]
    fn resistor_ends_on_its_free_head() {
        for segments in 1..=4 {
            let built = res(350, segments);
            let (a, b) = (pin(&built, "A"), pin(&built, "B"));
            let heads = |rect: Rect| built.cell.shapes_on(MET1).filter(|pad| **pad == rect).count();
            assert_eq!((heads(a), heads(b)), (1, 1));
            assert_eq!(a.y1 < b.y0, segments % 2 == 1, "{} segments: A {:?}, B {:?}", segments, a, b);
            assert_eq!(b.x0 - a.x0, (segments - 1) * (350 + RES_SPACE));
        }
    }

    #[test]
    fn resistor_netlist_chains_segments() {
        let built = res(350, 3);
        let lines: Vec<&str> = built.netlist.lines().filter(|line| line.starts_with('X')).collect();
        assert_eq!(
            lines,
            vec![
                "XR1 A J1 VSS sky130_fd_pr__res_high_po_0p35 L=3.05",
                "XR2 J1 J2 VSS sky130_fd_pr__res_high_po_0p35 L=3.05",
                "XR3 J2 B VSS sky130_fd_pr__res_high_po_0p35 L=3.05",
                "XD1 VSS VSS VSS sky130_fd_pr__res_high_po_0p35 L=3.05",
                "XD2 VSS VSS VSS sky130_fd_pr__res_high_po_0p35 L=3.05",
            ]
        );
        assert!(built.netlist.contains(".subckt res_hpo_w350_l3050_s3 A B VSS\n"));
    }

    #[test]
    fn resistor_keeps_its_implant_and_ring_rules() {
        let built = res(350, 1);
        let rpm: Vec<&Rect> = built.cell.shapes_on(RPM).collect();
        assert_eq!(rpm.len(), 1);
        assert!(rpm[0].width() >= RPM_WIDTH && rpm[0].height() >= RPM_WIDTH);
        let npc: Vec<&Rect> = built.cell.shapes_on(NPC).collect();
        for pair in npc.windows(2) {
            assert!(pair[1].x0 - pair[0].x1 >= NPC_SPACE);
        }
        let poly = Rect::bounding(built.cell.shapes_on(POLY)).unwrap();
        for tap in built.cell.shapes_on(TAP) {
            let gap = (tap.x0 - poly.x1).max(poly.x0 - tap.x1).max(tap.y0 - poly.y1).max(poly.y0 - tap.y1);
            assert!(gap >= RES_DIFF_SPACE, "tap {:?} is {} nm from the strips", tap, gap);
        }
    }

    /// Slots per head as the kit's generator draws them at each width.
    #[test]
    fn wide_strips_get_the_generators_slots() {
        for ((width, _), slots) in RES_HIGH_PO_WIDTHS.iter().zip([1, 1, 2, 4, 8]) {
            let (shapes, _) = res_strip(&ResParams { w: *width, l: 3050, segments: 1 }, 0);
            let heads = shapes.iter().filter(|shape| shape.layer == LICON).count();
            assert_eq!(heads, 2 * slots, "{} nm", width);
        }
    }

    #[test]
    fn mim_metal_is_all_pins() {
        let built = mim(2, 3);
        for metal in [Metal::Met3, Metal::Met4] {
            for rect in built.cell.shapes_on(metal.drawing()) {
                assert!(built.cell.pins.iter().any(|pin| pin.metal == metal && pin.rect == *rect), "{:?} is no pin", rect);
            }
        }
    }

    #[test]
    fn mim_keeps_its_enclosures() {
        let built = mim(2, 2);
        let capms: Vec<&Rect> = built.cell.shapes_on(CAPM).collect();
        assert_eq!(capms.len(), 4);
        let bottom = Rect::bounding(built.cell.shapes_on(MET3)).unwrap();
        assert_eq!(bottom, Rect::bounding(capms.iter().copied()).unwrap().grow(MET3_CAPM_ENCLOSURE));
        for via in built.cell.shapes_on(VIA3) {
            let capm = capms.iter().find(|capm| capm.contains(via)).expect("via3 on a plate");
            assert!(capm.grow(-CAPM_VIA3_ENCLOSURE).contains(via));
            assert!(built.cell.shapes_on(MET4).any(|plate| plate.grow(-MET4_VIA3_ENCLOSURE).contains(via)));
        }
        assert!(capms[1].x0 - capms[0].x1 >= CAPM_SPACE);
        assert!(bottom.width().min(bottom.height()) >= MET3_WIDTH && bottom.area() >= MET3_AREA);
        assert_eq!(built.netlist.lines().filter(|line| line.starts_with("XC")).count(), 4);
    }

    #[test]
    fn smallest_plates_and_straps_keep_metal_rules() {
        assert!(MIM_MIN_SIDE >= CAPM_WIDTH);
        let built = mim_cell(MimParams { w: MIM_MIN_SIDE, l: MIM_MIN_SIDE, rows: 2, columns: 2 }, "test").unwrap();
        for rect in built.cell.shapes_on(MET4) {
            assert!(rect.width().min(rect.height()) >= MET4_WIDTH, "{:?}", rect);
        }
        let plate = built.cell.shapes_on(MET4).map(|rect| rect.area()).max().unwrap();
        assert!(plate >= MET4_AREA && MIM_MIN_SIDE - 2 * (CAPM_VIA3_ENCLOSURE - MET4_VIA3_ENCLOSURE) > MIM_STRAP_WIDTH);
    }

    #[test]
    fn strap_ends_keep_met4_wide_spacing() {
        // Each strap's two pieces within 400 nm of a plate must stay 400 nm apart (met4.5a).
        let plate_gap = MIM_UNIT_SPACE + 2 * (CAPM_VIA3_ENCLOSURE - MET4_VIA3_ENCLOSURE);
        assert!(plate_gap - 2 * MET4_WIDE_SPACE >= MET4_WIDE_SPACE);
        let built = mim(1, 2);
        let plates: Vec<&Rect> = built.cell.shapes_on(MET4).filter(|rect| rect.width() > MIM_STRAP_WIDTH).collect();
        assert_eq!(plates[1].x0 - plates[0].x1, plate_gap);
    }

    #[test]
    fn mim_straps_join_every_plate() {
        let built = mim(3, 2);
        let plates: Vec<Rect> = built.cell.shapes_on(MET4).copied().collect();
        // 6 plates, 3 straps across the rows and 4 between them
        assert_eq!(plates.len(), 6 + 3 + 4);
        let mut joined = vec![0usize];
        while let Some(next) = (0..plates.len()).find(|index| {
            !joined.contains(index)
                && joined.iter().any(|known| {
                    let (a, b) = (plates[*known], plates[*index]);
                    a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1
                })
        }) {
            joined.push(next);
        }
        assert_eq!(joined.len(), plates.len());
    }
}
