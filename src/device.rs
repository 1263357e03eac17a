use crate::geom::{cut_row, snap_down, snap_up, Rect};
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
    let licon_cuts = cut_row(LICON_DIFF_ENCLOSURE, w - LICON_DIFF_ENCLOSURE, LICON_SIZE, LICON_SPACE);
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

/// Implants and the LVT marker over a group of segments whose diffusions span `diffs`.
pub fn group_implants(kind: MosType, diffs: Rect) -> Vec<Shape> {
    vec![
        Shape {
            layer: kind.diff_implant(),
            rect: diffs.grow(IMPLANT_DIFF_ENCLOSURE),
        },
        Shape {
            layer: LVTN,
            rect: diffs.grow(LVTN_GATE_ENCLOSURE),
        },
    ]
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
}
