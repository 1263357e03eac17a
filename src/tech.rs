use std::fmt;

/// A drawn GDS layer, named as in the Magic tech file's calma section.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub name: &'static str,
    pub layer: i16,
    pub datatype: i16,
}

impl fmt::Display for Layer {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{} ({}/{})", self.name, self.layer, self.datatype)
    }
}

const fn layer(name: &'static str, layer: i16, datatype: i16) -> Layer {
    Layer { name, layer, datatype }
}

// LAYERS (sky130A.tech, calma lines; the same numbers open sky130A_mr.drc)
pub const NWELL: Layer = layer("NWELL", 64, 20);
pub const DIFF: Layer = layer("DIFF", 65, 20);
pub const TAP: Layer = layer("TAP", 65, 44);
pub const LVTN: Layer = layer("LVTN", 125, 44);
pub const NSDM: Layer = layer("NSDM", 93, 44);
pub const PSDM: Layer = layer("PSDM", 94, 20);
pub const NPC: Layer = layer("NPC", 95, 20);
pub const POLY: Layer = layer("POLY", 66, 20);
pub const LICON: Layer = layer("CONT", 66, 44);
pub const LI: Layer = layer("LI", 67, 20);
pub const MCON: Layer = layer("MCON", 67, 44);
pub const MET1: Layer = layer("MET1", 68, 20);
pub const VIA1: Layer = layer("VIA1", 68, 44);
pub const MET2: Layer = layer("MET2", 69, 20);
pub const MET1_TEXT: Layer = layer("MET1TXT", 68, 5);
pub const MET1_PIN: Layer = layer("MET1PIN", 68, 16);
pub const MET2_TEXT: Layer = layer("MET2TXT", 69, 5);
pub const MET2_PIN: Layer = layer("MET2PIN", 69, 16);
pub const POLYRES: Layer = layer("POLYRES", 66, 13);
pub const RPM: Layer = layer("RPM", 86, 20);
pub const VIA2: Layer = layer("VIA2", 69, 44);
pub const MET3: Layer = layer("MET3", 70, 20);
pub const VIA3: Layer = layer("VIA3", 70, 44);
pub const CAPM: Layer = layer("CAPM", 89, 44);
pub const MET4: Layer = layer("MET4", 71, 20);
pub const MET3_TEXT: Layer = layer("MET3TXT", 70, 5);
pub const MET3_PIN: Layer = layer("MET3PIN", 70, 16);
pub const MET4_TEXT: Layer = layer("MET4TXT", 71, 5);
pub const MET4_PIN: Layer = layer("MET4PIN", 71, 16);
/// Thick oxide (THKOX in the kit's rules): Magic reads diffusion and gates under it as MV types.
pub const HVI: Layer = layer("HVI", 75, 20);
/// The 3.3 V native FET's ID mark: Magic reads a thick-oxide LVTN gate under it as nfet_03v3_nvt
/// (nnfet), and without it as nfet_05v0_nvt.
pub const LVID: Layer = layer("LVID", 81, 60);
/// Tip implant of MV n-diffusion, which Magic writes over every MV n-channel device.
pub const HVNTM: Layer = layer("HVNTM", 125, 20);

pub const ALL_LAYERS: [Layer; 32] = [
    NWELL, DIFF, TAP, LVTN, NSDM, PSDM, NPC, POLY, LICON, LI, MCON, MET1, VIA1, MET2, VIA2, MET1_TEXT,
    MET1_PIN, MET2_TEXT, MET2_PIN, POLYRES, RPM, MET3, VIA3, CAPM, MET4, MET3_TEXT, MET3_PIN,
    MET4_TEXT, MET4_PIN, HVI, LVID, HVNTM,
];

/// Routing metals as LEF names them.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Metal {
    Li1,
    Met1,
    Met2,
    Met3,
    Met4,
}

impl Metal {
    pub const ALL: [Metal; 5] = [Metal::Li1, Metal::Met1, Metal::Met2, Metal::Met3, Metal::Met4];

    pub fn lef_name(self) -> &'static str {
        match self {
            Metal::Li1 => "li1",
            Metal::Met1 => "met1",
            Metal::Met2 => "met2",
            Metal::Met3 => "met3",
            Metal::Met4 => "met4",
        }
    }

    pub fn drawing(self) -> Layer {
        match self {
            Metal::Li1 => LI,
            Metal::Met1 => MET1,
            Metal::Met2 => MET2,
            Metal::Met3 => MET3,
            Metal::Met4 => MET4,
        }
    }

    pub fn text(self) -> Option<Layer> {
        match self {
            Metal::Li1 => None,
            Metal::Met1 => Some(MET1_TEXT),
            Metal::Met2 => Some(MET2_TEXT),
            Metal::Met3 => Some(MET3_TEXT),
            Metal::Met4 => Some(MET4_TEXT),
        }
    }

    pub fn pin(self) -> Option<Layer> {
        match self {
            Metal::Li1 => None,
            Metal::Met1 => Some(MET1_PIN),
            Metal::Met2 => Some(MET2_PIN),
            Metal::Met3 => Some(MET3_PIN),
            Metal::Met4 => Some(MET4_PIN),
        }
    }
}

// DESIGN RULES (nm, periphery rules of sky130A_mr.drc and the full style of sky130A.tech)
pub const GRID: i64 = 5; // x.1b

pub const NWELL_WIDTH: i64 = 840; // nwell.1
pub const NWELL_PDIFF_ENCLOSURE: i64 = 180; // difftap.8
pub const NWELL_NTAP_ENCLOSURE: i64 = 180; // difftap.10
/// Latch-up: n-diffusion lies under 15 um from a p-tap contact (LU.2), p-diffusion under 15 um
/// from an n-tap contact (LU.3). Magic grows each contact square by 14.915 um in both axes, so
/// the reach runs from the contact's centre along x and y alike.
pub const LATCHUP_TAP_REACH: i64 = 15_000;

pub const DIFF_WIDTH: i64 = 150; // difftap.1
pub const DIFF_MOS_WIDTH: i64 = 420; // difftap.2
pub const DIFF_SPACE: i64 = 270; // difftap.3

pub const LVTN_WIDTH: i64 = 380; // lvtn.1a
pub const LVTN_GATE_ENCLOSURE: i64 = 180; // lvtn.4b
pub const IMPLANT_WIDTH: i64 = 380; // nsdm.2, psdm.2
pub const IMPLANT_DIFF_ENCLOSURE: i64 = 125; // psd.5a, nsd.5a

pub const POLY_WIDTH: i64 = 150; // poly.1a
pub const POLY_LVT_PMOS_LENGTH: i64 = 350; // poly.1b
pub const POLY_SPACE: i64 = 210; // poly.2
pub const POLY_DIFF_SPACE: i64 = 75; // poly.4
pub const DIFF_GATE_EXTENSION: i64 = 250; // poly.7
pub const POLY_GATE_EXTENSION: i64 = 130; // poly.8

pub const LICON_SIZE: i64 = 170; // licon.1
pub const LICON_SPACE: i64 = 170; // licon.2
pub const LICON_DIFF_ENCLOSURE: i64 = 40; // licon.5a
pub const LICON_DIFF_ENCLOSURE_ONE: i64 = 60; // licon.5c
pub const LICON_TAP_ENCLOSURE_ONE: i64 = 120; // licon.7
pub const LICON_POLY_ENCLOSURE: i64 = 50; // licon.8
pub const LICON_POLY_ENCLOSURE_ONE: i64 = 80; // licon.8a
pub const LICON_GATE_SPACE: i64 = 55; // licon.11
pub const POLY_LICON_DIFF_SPACE: i64 = 190; // licon.14
pub const NPC_LICON_ENCLOSURE: i64 = 100; // licon.15
pub const NPC_WIDTH: i64 = 270; // npc.1

pub const LI_WIDTH: i64 = 170; // li.1
pub const LI_SPACE: i64 = 170; // li.3
pub const LI_LICON_ENCLOSURE_ONE: i64 = 80; // li.5
pub const LI_AREA: i64 = 56_100; // li.6, nm2

pub const MCON_SIZE: i64 = 170; // ct.1
pub const MCON_SPACE: i64 = 190; // ct.2

pub const MET1_WIDTH: i64 = 140; // m1.1
pub const MET1_SPACE: i64 = 140; // m1.2
pub const MET1_MCON_ENCLOSURE: i64 = 30; // m1.4
pub const MET1_MCON_ENCLOSURE_ONE: i64 = 60; // m1.5
pub const MET1_AREA: i64 = 83_000; // m1.6, nm2

pub const VIA1_SIZE: i64 = 150; // via.1a
pub const VIA1_SPACE: i64 = 170; // via.2
pub const MET1_VIA1_ENCLOSURE: i64 = 55; // via.4a
pub const MET1_VIA1_ENCLOSURE_ONE: i64 = 85; // via.5a

pub const MET2_WIDTH: i64 = 140; // m2.1
pub const MET2_SPACE: i64 = 140; // m2.2
pub const MET2_VIA1_ENCLOSURE: i64 = 55; // m2.4
pub const MET2_VIA1_ENCLOSURE_ONE: i64 = 85; // m2.5
pub const MET2_AREA: i64 = 67_600; // m2.6, nm2

pub const VIA2_SIZE: i64 = 200; // via2.1a_a, and at most that (via2.1a_b)
pub const VIA2_SPACE: i64 = 200; // via2.2
pub const MET2_VIA2_ENCLOSURE: i64 = 40; // via2.4
pub const MET2_VIA2_ENCLOSURE_ONE: i64 = 85; // via2.4a
pub const MET3_VIA2_ENCLOSURE: i64 = 65; // m3.4
pub const MET3_VIA2_ENCLOSURE_ONE: i64 = 85; // via2.5
pub const MET3_SPACE: i64 = 300; // m3.2
pub const MET3_VIA3_ENCLOSURE: i64 = 60; // via3.4
pub const MET3_VIA3_ENCLOSURE_ONE: i64 = 90; // via3.5
pub const MET4_SPACE: i64 = 300; // m4.2
/// Met3 that does not touch a MIM's bottom plate keeps this far from it (capm.2b_a).
pub const BOTTOM_PLATE_SPACE: i64 = 1200;

// MIM CAPACITOR
pub const MET3_WIDTH: i64 = 300; // m3.1
pub const MET3_AREA: i64 = 240_000; // m3.6, nm2
pub const VIA3_SIZE: i64 = 200; // via3.1_a, and at most that (via3.1_b)
pub const VIA3_SPACE: i64 = 200; // via3.2
pub const MET4_WIDTH: i64 = 300; // m4.1
pub const MET4_VIA3_ENCLOSURE: i64 = 65; // m4.3
pub const MET4_AREA: i64 = 240_000; // m4.4a, nm2
pub const MET4_WIDE_SPACE: i64 = 400; // m4.5ab, met4.5a in Magic
pub const CAPM_WIDTH: i64 = 1000; // capm.1
pub const CAPM_SPACE: i64 = 840; // capm.2a
pub const CAPM_PLATE_SPACE: i64 = 1200; // capm.2b
pub const MET3_CAPM_ENCLOSURE: i64 = 140; // capm.3
pub const CAPM_VIA3_ENCLOSURE: i64 = 140; // capm.4
/// Unit plate sides that the kit's MIM generator accepts (wmin, lmin, wmax and lmax of
/// sky130_fd_pr__cap_mim_m3_1 in sky130A.tcl). capm.1 alone would allow 1 um.
pub const MIM_MIN_SIDE: i64 = 2000;
pub const MIM_MAX_SIDE: i64 = 30_000;

// POLY RESISTOR
pub const RPM_WIDTH: i64 = 1270; // rpm.1a
pub const RPM_POLY_ENCLOSURE: i64 = 200; // rpm.3, the grow of Magic's RPM output
pub const NPC_SPACE: i64 = 270; // npc.2
/// Magic's NPC output around a precision resistor and its contacts.
pub const RES_NPC_ENCLOSURE: i64 = 95;
pub const RES_LICON_WIDTH: i64 = 190; // licon.1b
pub const RES_LICON_LENGTH: i64 = 2000; // licon.1c
/// Gap between the contact slots of a wide resistor, as Magic's CONT output draws them.
pub const RES_LICON_SPACE: i64 = 520;
pub const RES_DIFF_SPACE: i64 = 480; // poly.9
/// Gap between resistor strips in the kit's generator (res_spacing). It leaves each strip's
/// own NPC 290 nm from the next one's, clear of npc.2.
pub const RES_SPACE: i64 = 480;
pub const RES_MIN_WIDTH: i64 = 350; // P+ poly.1a
/// Body next to each contact that Magic reads as contact (the grow of its xpc input).
pub const RES_CONTACT_REACH: i64 = 80;
/// Shortest body. Magic checks the body left between its contacts against P+ poly.1a, so a
/// body under 510 nm fails its DRC, as the kit's generator does at its own lmin of 500 nm.
pub const RES_MIN_LENGTH: i64 = RES_MIN_WIDTH + 2 * RES_CONTACT_REACH;

// THICK OXIDE AND THE NATIVE DEVICE (nfet_03v3_nvt). The KLayout rule names are those of the
// kit's full deck, sky130A.lydrc, which prefixes the thick-oxide rules with "hv"; Magic's tech
// file names the same rules diff/tap.14 and so on.
pub const HVI_WIDTH: i64 = 600; // hvi.1
pub const HVI_SPACE: i64 = 700; // hvi.2a
pub const MV_DIFF_WIDTH: i64 = 290; // hvdifftap.14, diff/tap.14
pub const MV_DIFF_SPACE: i64 = 300; // hvdifftap.15a, diff/tap.15a
pub const HVI_DIFF_ENCLOSURE: i64 = 180; // hvdifftap.22
pub const HVI_DIFFTAP_SPACE: i64 = 180; // hvdifftap.23
/// Thin-oxide n-diffusion to thick-oxide n-diffusion, as Magic checks it (diff/tap.23 + diff/tap.22).
pub const THIN_THICK_DIFF_SPACE: i64 = HVI_DIFF_ENCLOSURE + HVI_DIFFTAP_SPACE;
pub const POLY_HV_LENGTH: i64 = 500; // hvpoly.13, poly.13
pub const HVNTM_WIDTH: i64 = 700; // hvntm.1
pub const HVNTM_SPACE: i64 = 700; // hvntm.2
pub const HVNTM_DIFF_ENCLOSURE: i64 = 185; // hvntm.3
pub const HVNTM_NDIFF_SPACE: i64 = 185; // hvntm.4
pub const HVNTM_PTAP_SPACE: i64 = 185; // hvntm.6a
/// LVID around a native gate: the grow of Magic's LVID output. The kit's decks state no rule of
/// their own for the layer.
pub const LVID_GATE_ENCLOSURE: i64 = 100;

/// The W and L in nm of every bin of the kit's model of nfet_03v3_nvt (the .model sections of
/// sky130_fd_pr__nfet_03v3_nvt.pm3.spice, each the centre of its lmin to lmax and wmin to wmax).
/// Any other size has no model.
pub const NVT_BINS: [(i64, i64); 9] = [
    (420, 500),
    (700, 500),
    (1000, 500),
    (4000, 500),
    (10_000, 500),
    (420, 600),
    (700, 600),
    (1000, 600),
    (420, 800),
];

/// Rule values that sky130A_mr.drc states in its messages, for the test that reads the deck.
pub const DECK_RULES: [(&str, i64); 53] = [
    ("nwell.1", NWELL_WIDTH),
    ("difftap.1_a", DIFF_WIDTH),
    ("difftap.3", DIFF_SPACE),
    ("lvtn.1a", LVTN_WIDTH),
    ("nsdm.2", IMPLANT_WIDTH),
    ("psdm.2", IMPLANT_WIDTH),
    ("poly.1a", POLY_WIDTH),
    ("poly.2", POLY_SPACE),
    ("npc.1", NPC_WIDTH),
    ("licon.2", LICON_SPACE),
    ("licon.3", LICON_SIZE),
    ("li.1", LI_WIDTH),
    ("li.3", LI_SPACE),
    ("li.5", LI_LICON_ENCLOSURE_ONE),
    ("ct.2", MCON_SPACE),
    ("m1.1", MET1_WIDTH),
    ("m1.2", MET1_SPACE),
    ("m1.5", MET1_MCON_ENCLOSURE_ONE),
    ("via.1a_a", VIA1_SIZE),
    ("via.2", VIA1_SPACE),
    ("via.4a", MET1_VIA1_ENCLOSURE),
    ("via.5a", MET1_VIA1_ENCLOSURE_ONE),
    ("m2.1", MET2_WIDTH),
    ("m2.2", MET2_SPACE),
    ("m2.4", MET2_VIA1_ENCLOSURE),
    ("via2.1a_a", VIA2_SIZE),
    ("via2.1a_b", VIA2_SIZE),
    ("via2.2", VIA2_SPACE),
    ("via2.4", MET2_VIA2_ENCLOSURE),
    ("via2.5", MET3_VIA2_ENCLOSURE_ONE),
    ("m3.4", MET3_VIA2_ENCLOSURE),
    ("m3.2", MET3_SPACE),
    ("via3.4", MET3_VIA3_ENCLOSURE),
    ("via3.5", MET3_VIA3_ENCLOSURE_ONE),
    ("m4.2", MET4_SPACE),
    ("m3.1", MET3_WIDTH),
    ("via3.1_a", VIA3_SIZE),
    ("via3.1_b", VIA3_SIZE),
    ("via3.2", VIA3_SPACE),
    ("m4.1", MET4_WIDTH),
    ("m4.3", MET4_VIA3_ENCLOSURE),
    ("capm.1", CAPM_WIDTH),
    ("capm.2a", CAPM_SPACE),
    ("capm.2b", CAPM_PLATE_SPACE),
    ("m4.5ab", MET4_WIDE_SPACE),
    ("capm.3", MET3_CAPM_ENCLOSURE),
    ("capm.4", CAPM_VIA3_ENCLOSURE),
    ("rpm.1a", RPM_WIDTH),
    ("npc.2", NPC_SPACE),
    ("hvi.1", HVI_WIDTH),
    ("hvi.2a", HVI_SPACE),
    ("hvntm.1", HVNTM_WIDTH),
    ("hvntm.2", HVNTM_SPACE),
];

/// Rule values that the kit's full KLayout deck, sky130A.lydrc, states in its messages and the
/// manufacturing deck does not.
pub const FULL_DECK_RULES: [(&str, i64); 9] = [
    ("lvtn.4b", LVTN_GATE_ENCLOSURE),
    ("hvdifftap.14", MV_DIFF_WIDTH),
    ("hvdifftap.15a", MV_DIFF_SPACE),
    ("hvdifftap.22", HVI_DIFF_ENCLOSURE),
    ("hvdifftap.23", HVI_DIFFTAP_SPACE),
    ("hvpoly.13", POLY_HV_LENGTH),
    ("hvntm.3", HVNTM_DIFF_ENCLOSURE),
    ("hvntm.4", HVNTM_NDIFF_SPACE),
    ("hvntm.6a", HVNTM_PTAP_SPACE),
];

/// Rules of Magic's tech file that hold for the native device: (the rule's name in its message,
/// a Magic type that the rule must name, directly or through an alias, and our value).
pub const MAGIC_NATIVE_RULES: [(&str, &str, i64); 7] = [
    ("diff/tap.14", "nnfet", MV_DIFF_WIDTH),
    ("diff/tap.15a", "nnfet", MV_DIFF_SPACE),
    ("diff/tap.23 + diff/tap.22", "*mvndiff", THIN_THICK_DIFF_SPACE),
    ("poly.7", "nnfet", DIFF_GATE_EXTENSION),
    ("poly.8", "nnfet", POLY_GATE_EXTENSION),
    ("licon.11", "nnfet", LICON_GATE_SPACE),
    ("poly.4", "*mvndiff", POLY_DIFF_SPACE),
];

/// Minimum areas that sky130A_mr.drc states, in nm2.
pub const DECK_AREAS: [(&str, i64); 5] = [
    ("li.6", LI_AREA),
    ("m1.6", MET1_AREA),
    ("m2.6", MET2_AREA),
    ("m3.6", MET3_AREA),
    ("m4.4a", MET4_AREA),
];

// KIT
pub const KIT: &str = "sky130A";

/// The transistors that the device module draws.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum MosType {
    NfetLvt,
    PfetLvt,
    /// The 3.3 V native device, thick oxide: opamp_cd's follower M9 alone.
    NfetNvt,
}

impl MosType {
    pub const ALL: [MosType; 3] = [MosType::NfetLvt, MosType::PfetLvt, MosType::NfetNvt];

    /// The device name in a cell description.
    pub fn name(self) -> &'static str {
        match self {
            MosType::NfetLvt => "nfet_01v8_lvt",
            MosType::PfetLvt => "pfet_01v8_lvt",
            MosType::NfetNvt => "nfet_03v3_nvt",
        }
    }

    /// The kit's subcircuit, as Magic extracts it and the models define it.
    pub fn model(self) -> &'static str {
        match self {
            MosType::NfetLvt => "sky130_fd_pr__nfet_01v8_lvt",
            MosType::PfetLvt => "sky130_fd_pr__pfet_01v8_lvt",
            MosType::NfetNvt => "sky130_fd_pr__nfet_03v3_nvt",
        }
    }

    /// Short tag used in cell names.
    pub fn tag(self) -> &'static str {
        match self {
            MosType::NfetLvt => "nlvt",
            MosType::PfetLvt => "plvt",
            MosType::NfetNvt => "nvt",
        }
    }

    /// Thick gate oxide: the segment's group carries HVI, HVNTM and LVID.
    pub fn is_thick(self) -> bool {
        self == MosType::NfetNvt
    }

    /// The (W, L) pairs in nm that the kit models, where it models only fixed bins.
    pub fn bins(self) -> Option<&'static [(i64, i64)]> {
        match self {
            MosType::NfetNvt => Some(&NVT_BINS),
            _ => None,
        }
    }

    /// Least space between two segments' diffusions, with its rule.
    pub fn diff_space(self) -> (i64, &'static str) {
        if self.is_thick() {
            (MV_DIFF_SPACE, "hvdifftap.15a")
        } else {
            (DIFF_SPACE, "difftap.3")
        }
    }

    /// Least distance from the group's diffusion to the thin-oxide p+ or n+ tap of its guard ring
    /// or tap rows: for thick oxide, HVI's enclosure of the diffusion and its space to the tap
    /// (hvdifftap.22 and .23), and HVNTM's enclosure and its space to p+ tap (hvntm.3 and .6a).
    pub fn diff_tap_space(self) -> i64 {
        if self.is_thick() {
            (HVI_DIFF_ENCLOSURE + HVI_DIFFTAP_SPACE).max(HVNTM_DIFF_ENCLOSURE + HVNTM_PTAP_SPACE)
        } else {
            DIFF_SPACE
        }
    }

    pub fn from_name(name: &str) -> Option<MosType> {
        MosType::ALL.into_iter().find(|kind| kind.name() == name)
    }

    pub fn is_pmos(self) -> bool {
        self == MosType::PfetLvt
    }

    pub fn min_length(self) -> (i64, &'static str) {
        match self {
            MosType::NfetLvt => (POLY_WIDTH, "poly.1a"),
            MosType::PfetLvt => (POLY_LVT_PMOS_LENGTH, "poly.1b"),
            MosType::NfetNvt => (POLY_HV_LENGTH, "hvpoly.13"),
        }
    }

    pub fn min_width(self) -> (i64, &'static str) {
        (DIFF_MOS_WIDTH, "difftap.2")
    }

    /// Implant over the channel and source and drain.
    pub fn diff_implant(self) -> Layer {
        if self.is_pmos() {
            PSDM
        } else {
            NSDM
        }
    }

    /// Implant over the body tap.
    pub fn tap_implant(self) -> Layer {
        if self.is_pmos() {
            NSDM
        } else {
            PSDM
        }
    }

    /// The net that the body, the guard ring and every dummy terminal sit on.
    pub fn rail(self) -> &'static str {
        if self.is_pmos() {
            "VDD"
        } else {
            "VSS"
        }
    }
}

// PASSIVE DEVICES
/// The MIM capacitor; Magic extracts it with the top plate (capm) first.
pub const MIM_MODEL: &str = "sky130_fd_pr__cap_mim_m3_1";

// The poly resistors are res_high_po. The bias generator's probe met its 0.8 to 1.3 band with
// this family, because its temperature coefficient flattens the sum of the PTAT and CTAT
// currents, while a constant-gm reference on res_xhigh_po rose 1.96 times from tt to ff_hot
// (design review, finding 2). Rz uses the same family.
/// The widths in nm at which the kit draws and models res_high_po, with the subcircuit that
/// Magic extracts for each.
pub const RES_HIGH_PO_WIDTHS: [(i64, &str); 5] = [
    (350, "sky130_fd_pr__res_high_po_0p35"),
    (690, "sky130_fd_pr__res_high_po_0p69"),
    (1410, "sky130_fd_pr__res_high_po_1p41"),
    (2850, "sky130_fd_pr__res_high_po_2p85"),
    (5730, "sky130_fd_pr__res_high_po_5p73"),
];

/// The res_high_po subcircuit of a width, or None off the kit's fixed widths.
pub fn res_high_po_model(width: i64) -> Option<&'static str> {
    RES_HIGH_PO_WIDTHS.iter().find(|(fixed, _)| *fixed == width).map(|(_, model)| *model)
}
