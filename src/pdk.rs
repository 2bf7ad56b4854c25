// SKY130 process data

use std::fmt;

/// Name of the only kit this module describes.
pub const KIT: &str = "sky130";

/// Manufacturing grid in nanometres.
pub const GRID: i64 = 5;

// Drawing layers

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    Diff,
    Tap,
    Poly,
    Npc,
    Nsdm,
    Psdm,
    Lvtn,
    Hvi,
    Lvid,
    Licon,
    Li,
    Mcon,
    Met1,
    Via1,
    Met2,
    Via2,
    Met3,
    Via3,
    Met4,
    Capm,
}

impl Layer {
    /// GDS layer and datatype of the drawn shapes.
    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Nwell => (64, 20),
            Layer::Diff => (65, 20),
            Layer::Tap => (65, 44),
            Layer::Poly => (66, 20),
            Layer::Npc => (95, 20),
            Layer::Nsdm => (93, 44),
            Layer::Psdm => (94, 20),
            Layer::Lvtn => (125, 44),
            Layer::Hvi => (75, 20),
            Layer::Lvid => (81, 60),
            Layer::Licon => (66, 44),
            Layer::Li => (67, 20),
            Layer::Mcon => (67, 44),
            Layer::Met1 => (68, 20),
            Layer::Via1 => (68, 44),
            Layer::Met2 => (69, 20),
            Layer::Via2 => (69, 44),
            Layer::Met3 => (70, 20),
            Layer::Via3 => (70, 44),
            Layer::Met4 => (71, 20),
            Layer::Capm => (89, 44),
        }
    }

    /// GDS layer and datatype of pin shapes, for routing layers.
    pub fn gds_pin(self) -> Option<(i16, i16)> {
        match self {
            Layer::Li => Some((67, 16)),
            Layer::Met1 => Some((68, 16)),
            Layer::Met2 => Some((69, 16)),
            Layer::Met3 => Some((70, 16)),
            Layer::Met4 => Some((71, 16)),
            _ => None,
        }
    }

    /// GDS layer and texttype of port labels, for routing layers.
    pub fn gds_label(self) -> Option<(i16, i16)> {
        match self {
            Layer::Li => Some((67, 5)),
            Layer::Met1 => Some((68, 5)),
            Layer::Met2 => Some((69, 5)),
            Layer::Met3 => Some((70, 5)),
            Layer::Met4 => Some((71, 5)),
            _ => None,
        }
    }

    /// Layer name in the kit's technology LEF.
    pub fn lef_name(self) -> Option<&'static str> {
        match self {
            Layer::Li => Some("li1"),
            Layer::Met1 => Some("met1"),
            Layer::Met2 => Some("met2"),
            Layer::Met3 => Some("met3"),
            Layer::Met4 => Some("met4"),
            _ => None,
        }
    }

    /// Routing layers, lowest first.
    pub const ROUTING: [Layer; 5] = [Layer::Li, Layer::Met1, Layer::Met2, Layer::Met3, Layer::Met4];
}

/// Design-rule values in nanometres, named after the kit's periphery rules.
pub mod rule {
    pub const DIFFTAP_10: i64 = 180;
    pub const POLY_7: i64 = 250;
    pub const POLY_8: i64 = 130;
    pub const POLY_4: i64 = 75;
    pub const NSDM_PSDM_5A: i64 = 125;
    pub const LVTN_9: i64 = 180;
    pub const HVI_DIFF: i64 = 185;
    pub const LVID_GATE: i64 = 100;
    pub const HVDIFFTAP_22: i64 = 180;
    pub const HVDIFFTAP_23: i64 = 180;
    pub const LVTN_4B: i64 = 180;
    pub const HVPOLY_13: i64 = 500;
    pub const LICON_1: i64 = 170;
    pub const LICON_5C: i64 = 60;
    pub const LICON_7: i64 = 120;
    pub const LICON_8: i64 = 50;
    pub const LICON_8A: i64 = 80;
    pub const LICON_14: i64 = 190;
    pub const LI_3: i64 = 170;
    pub const LI_5: i64 = 80;
    pub const CT_1: i64 = 170;
    pub const CT_2: i64 = 190;
    pub const MET1_2: i64 = 140;
    pub const MET1_4: i64 = 30;
    pub const VIA_1A: i64 = 150;
    pub const VIA_5A: i64 = 85;
    pub const VIA2_1A: i64 = 200;
    pub const CAPM_1: i64 = 1000;
    pub const CAPM_2A: i64 = 840;
    pub const CAPM_3: i64 = 140;
    pub const CAPM_4: i64 = 140;
    pub const VIA3_1: i64 = 200;
    pub const VIA3_2: i64 = 200;
}

/// Largest side of one cap_mim_m3_1 unit that the generators draw.
pub const MIM_MAX_SIDE: i64 = 30_000;

/// Corner of the MIM capacitance, as the kit's models give it.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum MimCorner {
    Nominal,
    High,
    Low,
}

impl MimCorner {
    /// Capacitance per um2 in farads, and the growth of each side in um (cap_mim_m3_1).
    pub fn density_and_growth(self) -> (f64, f64) {
        match self {
            MimCorner::Nominal => (2.0e-15, 0.15),
            MimCorner::High => (2.23e-15, 0.245),
            MimCorner::Low => (1.78e-15, 0.055),
        }
    }
}

// Device types

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum DeviceKind {
    Pfet01v8Lvt,
    Nfet01v8Lvt,
    Nfet03v3Nvt,
    CapMimM3,
}

impl DeviceKind {
    pub fn parse(name: &str) -> Option<DeviceKind> {
        match name {
            "pfet_01v8_lvt" => Some(DeviceKind::Pfet01v8Lvt),
            "nfet_01v8_lvt" => Some(DeviceKind::Nfet01v8Lvt),
            "nfet_03v3_nvt" => Some(DeviceKind::Nfet03v3Nvt),
            "cap_mim_m3_1" => Some(DeviceKind::CapMimM3),
            _ => None,
        }
    }

    pub fn short_name(self) -> &'static str {
        match self {
            DeviceKind::Pfet01v8Lvt => "pfet_01v8_lvt",
            DeviceKind::Nfet01v8Lvt => "nfet_01v8_lvt",
            DeviceKind::Nfet03v3Nvt => "nfet_03v3_nvt",
            DeviceKind::CapMimM3 => "cap_mim_m3_1",
        }
    }

    /// Subcircuit name of the kit's model.
    pub fn model(self) -> String {
        format!("sky130_fd_pr__{}", self.short_name())
    }

    pub fn is_mos(self) -> bool {
        !matches!(self, DeviceKind::CapMimM3)
    }

    pub fn is_pmos(self) -> bool {
        matches!(self, DeviceKind::Pfet01v8Lvt)
    }

    /// Length range in nanometres for which the kit has a model.
    pub fn length_range(self) -> (i64, i64) {
        match self {
            DeviceKind::Pfet01v8Lvt => (350, 20_000),
            DeviceKind::Nfet01v8Lvt => (150, 20_000),
            DeviceKind::Nfet03v3Nvt => (500, 900),
            DeviceKind::CapMimM3 => (rule::CAPM_1, MIM_MAX_SIDE),
        }
    }

    /// Lengths in nanometres where two bins of the kit's model meet and disagree.
    pub fn bin_edges(self) -> &'static [i64] {
        match self {
            DeviceKind::Nfet03v3Nvt => &[600],
            _ => &[],
        }
    }

    /// Smallest width of one finger (or one MIM side) in nanometres.
    pub fn min_finger_width(self) -> i64 {
        match self {
            DeviceKind::CapMimM3 => rule::CAPM_1,
            _ => 420,
        }
    }

    /// Largest width of one finger (or one MIM side) in nanometres.
    pub fn max_finger_width(self) -> i64 {
        match self {
            DeviceKind::CapMimM3 => MIM_MAX_SIDE,
            _ => 100_000,
        }
    }
}

impl fmt::Display for DeviceKind {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(self.short_name())
    }
}

/// A device whose size the kit can model: W is the total width, split into equal fingers.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Device {
    pub kind: DeviceKind,
    pub w: i64,
    pub l: i64,
    pub fingers: i64,
}

/// Converts micrometres to nanometres, refusing a value off the 5 nm grid.
pub fn to_grid(value_um: f64, what: &str) -> Result<i64, String> {
    if !value_um.is_finite() {
        return Err(format!("{what} = {value_um} is not a number"));
    }
    let nm = value_um * 1000.0;
    let snapped = (nm / GRID as f64).round() as i64 * GRID;
    if (nm - snapped as f64).abs() > 1e-6 {
        return Err(format!(
            "{what} = {value_um} um is off the {GRID} nm grid"
        ));
    }
    Ok(snapped)
}

impl Device {
    /// Checks a size given in micrometres against the kit's models and the grid.
    pub fn new(kind: DeviceKind, w_um: f64, l_um: f64, fingers: i64) -> Result<Device, String> {
        let w = to_grid(w_um, "w")?;
        let l = to_grid(l_um, "l")?;

        if fingers < 1 {
            return Err(format!("fingers = {fingers} must be at least 1"));
        }
        if w % fingers != 0 || (w / fingers) % GRID != 0 {
            return Err(format!(
                "w = {w_um} um in {fingers} fingers puts a finger off the {GRID} nm grid"
            ));
        }
        let finger = w / fingers;

        let (lmin, lmax) = kind.length_range();
        if l < lmin || l > lmax {
            return Err(format!(
                "l = {l_um} um is outside {} to {} um, where {kind} has a model",
                lmin as f64 / 1000.0,
                lmax as f64 / 1000.0
            ));
        }
        if kind.bin_edges().contains(&l) {
            return Err(format!(
                "l = {l_um} um lies on a bin edge of the {kind} model, where its two bins give currents up to five times apart; choose a length inside one bin"
            ));
        }
        if finger < kind.min_finger_width() || finger > kind.max_finger_width() {
            return Err(format!(
                "w = {w_um} um in {fingers} fingers gives {} um per finger, outside {} to {} um for {kind}",
                finger as f64 / 1000.0,
                kind.min_finger_width() as f64 / 1000.0,
                kind.max_finger_width() as f64 / 1000.0
            ));
        }
        Ok(Device { kind, w, l, fingers })
    }

    pub fn finger_width(&self) -> i64 {
        self.w / self.fingers
    }
}

/// A capacitor built from equal cap_mim_m3_1 units.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct MimCap {
    pub unit_w: i64,
    pub unit_l: i64,
    pub units: i64,
}

impl MimCap {
    pub fn new(unit_w_um: f64, unit_l_um: f64, units: i64) -> Result<MimCap, String> {
        let unit_w = to_grid(unit_w_um, "unit_w")?;
        let unit_l = to_grid(unit_l_um, "unit_l")?;
        for (name, value) in [("unit_w", unit_w), ("unit_l", unit_l)] {
            if !(rule::CAPM_1..=MIM_MAX_SIDE).contains(&value) {
                return Err(format!(
                    "{name} = {} um is outside {} to {} um for cap_mim_m3_1",
                    value as f64 / 1000.0,
                    rule::CAPM_1 as f64 / 1000.0,
                    MIM_MAX_SIDE as f64 / 1000.0
                ));
            }
        }
        if units < 1 {
            return Err(format!("units = {units} must be at least 1"));
        }
        Ok(MimCap { unit_w, unit_l, units })
    }
}
