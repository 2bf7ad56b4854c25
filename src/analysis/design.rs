// Design procedure of the ACBC amplifier

use std::collections::BTreeMap;
use std::f64::consts::PI;
use std::fmt::Write as _;
use std::path::Path;

use serde::Deserialize;

use crate::analysis::amplifier::{Condition, OperatingPoint};
use crate::analysis::gmid::Tables;
use crate::analysis::loopgain::LoopFigures;
use crate::analysis::paper::Point;
use crate::analysis::wiring::Wiring;
use crate::pdk::{self, Device, DeviceKind, MimCap};
use crate::sizing::Record;

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Targets {
    pub reference_scale: Vec<ScalePoint>,
    pub supply: Supply,
    pub goal: Goal,
    pub current: Currents,
    pub mismatch: Mismatch,
    pub mim: Mim,
    pub group: BTreeMap<String, Group>,
    #[serde(default)]
    pub fixed: BTreeMap<String, Fixed>,
}

/// A device whose size is given rather than computed, such as one of the bias reference.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Fixed {
    #[serde(rename = "type")]
    pub kind: String,
    pub w: f64,
    pub l: f64,
    pub fingers: i64,
    pub nets: [String; 4],
    pub id_ua: Option<f64>,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct ScalePoint {
    pub corner: String,
    pub temp: i32,
    pub vdd: f64,
    pub scale: f64,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Supply {
    pub vdd: f64,
    pub vdd_low: f64,
    pub vcm: f64,
    pub cload_pf: f64,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Goal {
    pub gbw_mhz: f64,
    pub pm_tt_deg: f64,
    pub pm_corner_deg: f64,
    pub gain_margin_db: f64,
    pub offset_sigma_mv: f64,
    pub offset_sigma_max_mv: f64,
    pub headroom_v: f64,
    pub iq_max_ua: f64,
    pub r2_min_mohm: f64,
    pub c2_max_pf: f64,
    pub max_finger_sizes: usize,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Currents {
    pub reference_ua: f64,
    pub tail_ua: f64,
    pub fold_ua: f64,
    pub inject_ua: f64,
    pub inverter_ua: f64,
    pub second_ua: f64,
    pub boost_ua: f64,
    pub output_ua: f64,
    pub boost_diode_ua: f64,
    pub ncas_ua: f64,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Mismatch {
    pub avt_pfet_mv_um: f64,
    pub avt_nfet_mv_um: f64,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Mim {
    pub unit_um: f64,
    pub ca_pf: f64,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Group {
    pub l: f64,
    pub gm_id: Option<f64>,
    pub w: Option<f64>,
    pub finger_w: Option<f64>,
    /// A device sized before this group, whose finger the group repeats
    pub finger_of: Option<String>,
    /// A finger count given rather than worked out from the gm/Id
    pub fingers: Option<i64>,
}

impl Targets {
    pub fn read(path: &Path) -> Result<Targets, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("{}: cannot read the targets: {e}", path.display()))?;
        Targets::parse(&text).map_err(|e| format!("{}: {e}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Targets, String> {
        let targets: Targets = toml::from_str(text).map_err(|e| e.to_string())?;
        for corner in ["tt", "ss", "ff"] {
            for temp in TEMPS {
                for vdd in [targets.supply.vdd, targets.supply.vdd_low] {
                    targets.scale(corner, temp, vdd)?;
                }
            }
        }
        Ok(targets)
    }

    pub fn group(&self, name: &str) -> Result<&Group, String> {
        self.group.get(name).ok_or_else(|| format!("group.{name}: missing from the targets"))
    }

    fn gm_id(&self, name: &str) -> Result<f64, String> {
        self.group(name)?.gm_id.ok_or_else(|| format!("group.{name}.gm_id: missing from the targets"))
    }

    pub fn scale(&self, corner: &str, temp: i32, vdd: f64) -> Result<f64, String> {
        self.reference_scale
            .iter()
            .find(|p| p.corner == corner && p.temp == temp && (p.vdd - vdd).abs() < 1e-9)
            .map(|p| p.scale)
            .ok_or_else(|| format!("reference_scale: no point at {corner}, {temp} C, {vdd} V"))
    }

    pub fn condition(&self, corner: &str, temp: i32, vdd: f64) -> Result<Condition, String> {
        Ok(Condition {
            corner: corner.to_string(),
            temp,
            vdd,
            vcm: self.supply.vcm,
            cload: self.supply.cload_pf * 1e-12,
            scale: self.scale(corner, temp, vdd)?,
        })
    }

    /// The 18 points: three corners, three temperatures, two supplies.
    pub fn every_condition(&self) -> Result<Vec<Condition>, String> {
        let mut list = Vec::new();
        for corner in CORNERS {
            for temp in TEMPS {
                for vdd in [self.supply.vdd, self.supply.vdd_low] {
                    list.push(self.condition(corner, temp, vdd)?);
                }
            }
        }
        Ok(list)
    }
}

pub const CORNERS: [&str; 3] = ["tt", "ss", "ff"];
pub const TEMPS: [i32; 3] = [-40, 27, 125];

/// The most fingers of the input pair that the procedure tries, per side.
const PAIR_MAX_FINGERS: i64 = 80;
/// Most Cm units added to close the phase margin.
const CM_EXTRA_UNITS: i64 = 12;
/// The fewest fingers of the input pair, per side.
const PAIR_MIN_FINGERS: i64 = 20;
/// Widest finger that the procedure draws, in um.
const MAX_FINGER_UM: f64 = 10.0;

/// Splits a width into equal fingers on the grid, at most MAX_FINGER_UM each.
fn split(kind: DeviceKind, w_um: f64, l_um: f64) -> Result<Device, String> {
    let fingers = (w_um / MAX_FINGER_UM).ceil().max(1.0) as i64;
    let finger = grid(w_um / fingers as f64).max(0.42);
    Device::new(kind, finger * fingers as f64, l_um, fingers)
}

fn grid(um: f64) -> f64 {
    (um * 200.0).round() / 200.0
}

fn um(nm: i64) -> f64 {
    nm as f64 / 1000.0
}

/// Width of one finger that carries `current` at the group's gm/Id at tt, 27 C.
fn finger_for(tables: &Tables, kind: DeviceKind, l_um: f64, gm_id: f64, current: f64) -> Result<f64, String> {
    let l_nm = (l_um * 1000.0).round() as i64;
    let density = tables.of(kind)?.current_for_gm_id("tt", 27, l_nm, gm_id)?;
    Ok(grid(current / density).max(0.42))
}

/// The sized amplifier with what the procedure predicts of it.
#[derive(Clone, Debug)]
pub struct Sized {
    pub record: Record,
    pub report: String,
}

/// Figures of the amplifier at one condition.
#[derive(Clone, Debug)]
pub struct Prediction {
    pub point: OperatingPoint,
    pub paper: Point,
    pub loop_figures: LoopFigures,
    pub iq_ua: f64,
    pub psrr_10k_db: f64,
}

pub fn predict(record: &Record, tables: &Tables, condition: &Condition, wiring: &Wiring) -> Result<Prediction, String> {
    let point = OperatingPoint::of(record, tables, condition)?;
    let paper = point.paper_point(wiring)?;
    let loop_figures = point.loop_figures(wiring)?;
    let iq_ua = point.iq(record) * 1e6;
    let psrr_10k_db = point.psrr_db(1e4, wiring)?;
    Ok(Prediction { point, paper, loop_figures, iq_ua, psrr_10k_db })
}

/// Offset sigma in mV at tt, 27 C, with each term's share: the input pair, the folding
/// sinks, the load mirror and the injection sinks, each scaled by its gm over gm1, and
/// the sum counting both devices of every pair.
pub fn offset_budget(point: &OperatingPoint, targets: &Targets) -> Result<Vec<(String, f64)>, String> {
    let gm1 = point.gm("M12")?;
    let term = |name: &str| -> Result<f64, String> {
        let device = point.device(name)?;
        let avt = if device.kind.is_pmos() { targets.mismatch.avt_pfet_mv_um } else { targets.mismatch.avt_nfet_mv_um };
        Ok(avt / (device.w_um * device.l_um).sqrt() * device.gm() / gm1)
    };
    let mut terms = vec![
        ("pair M11, M12".to_string(), term("M12")?),
        ("sinks M13, M14".to_string(), term("M14")?),
        ("load M17, M18".to_string(), term("M18")?),
        ("injection Mxs, Mys".to_string(), term("Mxs")?),
    ];
    let total = std::f64::consts::SQRT_2 * terms.iter().map(|(_, t)| t * t).sum::<f64>().sqrt();
    terms.push(("total".to_string(), total));
    Ok(terms)
}

/// Each device's share of the variance of the output current at tt, 27 C, and the relative sigma.
pub fn iq_variance(point: &OperatingPoint, targets: &Targets) -> Result<(Vec<(String, f64)>, f64), String> {
    let mut terms = Vec::new();
    for name in ["MBP", "M20", "Mi0", "M2", "Mi", "M30"] {
        let device = point.device(name)?;
        let avt = if device.kind.is_pmos() { targets.mismatch.avt_pfet_mv_um } else { targets.mismatch.avt_nfet_mv_um };
        let relative = device.bias.gm_id * avt * 1e-3 / (device.w_um * device.l_um).sqrt();
        terms.push((name.to_string(), relative * relative));
    }
    let total: f64 = terms.iter().map(|(_, v)| v).sum();
    Ok((terms.into_iter().map(|(n, v)| (n, v / total)).collect(), total.sqrt()))
}

struct Builder<'a> {
    record: Record,
    tables: &'a Tables,
}

impl Builder<'_> {
    fn add(&mut self, name: &str, device: Device, nets: [&str; 4], current_ua: f64) {
        self.record.devices.insert(name.to_string(), device);
        self.record.nets.insert(name.to_string(), nets.iter().map(|n| n.to_string()).collect());
        self.record.currents_ua.insert(name.to_string(), (current_ua * 1e6).round() / 1e6);
    }

    /// A family of mirrored devices with the same finger: each carries `unit` per finger.
    fn family(&mut self, kind: DeviceKind, l_um: f64, gm_id: f64, unit_ua: f64, members: &[(&str, f64, [&str; 4])]) -> Result<(), String> {
        let finger = finger_for(self.tables, kind, l_um, gm_id, unit_ua * 1e-6)?;
        for (name, current_ua, nets) in members {
            let fingers = (current_ua / unit_ua).round().max(1.0) as i64;
            let device = Device::new(kind, finger * fingers as f64, l_um, fingers).map_err(|e| format!("{name}: {e}"))?;
            self.add(name, device, *nets, unit_ua * fingers as f64);
        }
        Ok(())
    }

    /// One device at its group's gm/Id.
    fn single(&mut self, name: &str, kind: DeviceKind, l_um: f64, gm_id: f64, current_ua: f64, nets: [&str; 4]) -> Result<(), String> {
        let l_nm = (l_um * 1000.0).round() as i64;
        let density = self.tables.of(kind)?.current_for_gm_id("tt", 27, l_nm, gm_id)?;
        let device = split(kind, current_ua * 1e-6 / density, l_um).map_err(|e| format!("{name}: {e}"))?;
        self.add(name, device, nets, current_ua);
        Ok(())
    }

    /// One device on the finger of a device already sized, with the group's given finger count
    /// or as many fingers as the width at the group's gm/Id asks for.
    fn on_finger(&mut self, name: &str, host: &str, group: &Group, gm_id: Option<f64>, current_ua: f64, nets: [&str; 4]) -> Result<(), String> {
        let host_device = *self.record.devices.get(host).ok_or_else(|| format!("{name}: no device {host} to take the finger of"))?;
        if host_device.l != (group.l * 1000.0).round() as i64 {
            return Err(format!("{name}: the group's L of {} um is not the L of {host}, {} um", group.l, um(host_device.l)));
        }
        let finger = um(host_device.finger_width());
        let fingers = match (group.fingers, gm_id) {
            (Some(count), _) if count >= 1 => count,
            (Some(count), _) => return Err(format!("{name}: {count} fingers given, at least 1 expected")),
            (None, Some(gm_id)) => {
                let density = self.tables.of(host_device.kind)?.current_for_gm_id("tt", 27, host_device.l, gm_id)?;
                (current_ua * 1e-6 / density / finger).round().max(1.0) as i64
            }
            (None, None) => return Err(format!("{name}: the group gives neither fingers nor gm_id")),
        };
        let device = Device::new(host_device.kind, finger * fingers as f64, um(host_device.l), fingers).map_err(|e| format!("{name}: {e}"))?;
        self.add(name, device, nets, current_ua);
        Ok(())
    }

    /// A device of a group: on its host's finger when the group names one, at the group's
    /// width when it gives one, else at the width its gm/Id asks for.
    fn member(&mut self, name: &str, kind: DeviceKind, group: &Group, gm_id: Option<f64>, current_ua: f64, nets: [&str; 4]) -> Result<(), String> {
        match (&group.finger_of, group.w) {
            (Some(_), Some(_)) => Err(format!("{name}: the group gives both finger_of and w")),
            (Some(host), None) => self.on_finger(name, host, group, gm_id, current_ua, nets),
            (None, Some(w)) => {
                let fingers = group.fingers.unwrap_or(1);
                let device = Device::new(kind, w * fingers as f64, group.l, fingers).map_err(|e| format!("{name}: {e}"))?;
                self.add(name, device, nets, current_ua);
                Ok(())
            }
            (None, None) => {
                let gm_id = gm_id.ok_or_else(|| format!("{name}: a group without finger_of needs gm_id"))?;
                self.single(name, kind, group.l, gm_id, current_ua, nets)
            }
        }
    }
}

/// Every distinct finger of a record: type, finger width and length. Each costs a finger cell
/// of about 1 KB in the amplifier's GDS.
pub fn finger_sizes(record: &Record) -> std::collections::BTreeSet<(String, i64, i64)> {
    record
        .devices
        .values()
        .map(|device| (device.kind.model().to_string(), device.finger_width(), device.l))
        .collect()
}

/// Sizes every device of the signal path and its bias diodes, and checks the result.
pub fn size(targets: &Targets, tables: &Tables, wiring: &Wiring) -> Result<Sized, String> {
    let current = &targets.current;
    let mut builder = Builder {
        record: Record {
            devices: BTreeMap::new(),
            capacitors: BTreeMap::new(),
            nets: BTreeMap::new(),
            currents_ua: BTreeMap::new(),
            reference_ua: Some(current.reference_ua),
        },
        tables,
    };
    let (n, p) = (DeviceKind::Nfet01v8Lvt, DeviceKind::Pfet01v8Lvt);

    // Place the reference, its start-up leg and the nbias feed as given, because later groups
    // repeat their fingers
    for (name, fixed) in &targets.fixed {
        let kind = DeviceKind::parse(&fixed.kind)
            .filter(|kind| kind.is_mos())
            .ok_or_else(|| format!("fixed.{name}.type: unknown transistor type '{}'", fixed.kind))?;
        let device = Device::new(kind, fixed.w, fixed.l, fixed.fingers).map_err(|e| format!("fixed.{name}: {e}"))?;
        let nets = [fixed.nets[0].as_str(), fixed.nets[1].as_str(), fixed.nets[2].as_str(), fixed.nets[3].as_str()];
        builder.record.devices.insert(name.clone(), device);
        builder.record.nets.insert(name.clone(), nets.iter().map(|n| n.to_string()).collect());
        if let Some(current) = fixed.id_ua {
            builder.record.currents_ua.insert(name.clone(), current);
        }
    }

    // Bias the tail, the second stage and the ac path from pbias
    let group = targets.group("pbias")?;
    let pbias_unit = 0.125;
    builder.family(p, group.l, targets.gm_id("pbias")?, pbias_unit, &[
        ("MBP", current.reference_ua, ["pbias", "pbias", "VDD", "VDD"]),
        ("M10", current.tail_ua, ["tail", "pbias", "VDD", "VDD"]),
        ("M20", current.second_ua, ["v2", "pbias", "VDD", "VDD"]),
        ("Ma0", current.boost_ua - current.boost_diode_ua, ["va", "pbias", "VDD", "VDD"]),
    ])?;
    let tail = builder.record.currents_ua["M10"];
    let ia0 = builder.record.currents_ua["Ma0"];

    // Sink the folding and injection currents from nbias
    let group = targets.group("sink")?;
    let nbias_unit = current.inject_ua;
    builder.family(n, group.l, targets.gm_id("sink")?, nbias_unit, &[
        ("MBN", current.reference_ua, ["nbias", "nbias", "VSS", "VSS"]),
        ("M13", tail / 2.0 + current.fold_ua, ["f1", "nbias", "VSS", "VSS"]),
        ("M14", tail / 2.0 + current.fold_ua, ["f2", "nbias", "VSS", "VSS"]),
        ("Mxs", current.inject_ua, ["xs", "nbias", "VSS", "VSS"]),
        ("Mys", current.inject_ua, ["ys", "nbias", "VSS", "VSS"]),
    ])?;
    // The pbias diode is fed by a copy of the nbias diode, whose long L keeps the copy's
    // current close to the diode's although its drain sits near pbias
    let mbn = builder.record.devices["MBN"];
    builder.add("MFP", mbn, ["pbias", "nbias", "VSS", "VSS"], builder.record.currents_ua["MBN"]);
    let fold = builder.record.currents_ua["M14"] - tail / 2.0;
    let inject = builder.record.currents_ua["Mxs"];

    // Cascodes, injection devices and the load mirror
    let group = targets.group("cascode")?;
    builder.member("M15", n, group, group.gm_id, fold, ["n1a", "ncas", "f1", "VSS"])?;
    builder.member("M16", n, group, group.gm_id, fold, ["v1", "ncas", "f2", "VSS"])?;
    let group = targets.group("inject")?;
    builder.member("Mx", n, group, group.gm_id, inject, ["v1", "ncas", "xs", "VSS"])?;
    builder.member("My", n, group, group.gm_id, inject, ["n1a", "ncas", "ys", "VSS"])?;
    let group = targets.group("load")?;
    builder.member("M17", p, group, group.gm_id, fold + inject, ["n1a", "n1a", "VDD", "VDD"])?;
    let m17 = builder.record.devices["M17"];
    builder.add("M18", m17, ["v1", "n1a", "VDD", "VDD"], fold + inject);

    // Inverter, second stage and ac path share one finger
    let group = targets.group("second")?;
    let second_unit = current.inverter_ua / 2.0;
    builder.family(n, group.l, targets.gm_id("second")?, second_unit, &[
        ("Mi0", current.inverter_ua, ["vi", "vi", "VSS", "VSS"]),
        ("M2", current.second_ua, ["v2", "vi", "VSS", "VSS"]),
        ("Ma", current.boost_ua, ["va", "vi", "VSS", "VSS"]),
    ])?;
    let inverter = builder.record.currents_ua["Mi0"];
    let ia = builder.record.currents_ua["Ma"];

    // Inverter and feed-forward device, the output current a finger ratio of the inverter's
    let group = targets.group("inverter")?;
    builder.family(p, group.l, targets.gm_id("inverter")?, inverter, &[
        ("Mi", inverter, ["vi", "v1", "VDD", "VDD"]),
        ("M30", current.output_ua, ["OUT", "v1", "VDD", "VDD"]),
    ])?;

    // The ac-path diode, after the inverter, whose finger it may repeat
    let group = targets.group("boost_diode")?;
    builder.member("Ma1", p, group, group.gm_id, ia - ia0, ["va", "va", "VDD", "VDD"])?;
    let output = builder.record.currents_ua["M30"];
    let group = targets.group("output")?;
    builder.single("M3", n, group.l, targets.gm_id("output")?, output, ["OUT", "v2", "VSS", "VSS"])?;

    // Cascode bias diode, its current chosen below
    let group = targets.group("ncas_diode")?;
    let ncas_w = group.w.ok_or("group.ncas_diode.w: missing from the targets")?;
    let ncas = Device::new(n, ncas_w, group.l, group.fingers.unwrap_or(1)).map_err(|e| format!("MBC: {e}"))?;
    builder.add("MBC", ncas, ["ncas", "ncas", "VSS", "VSS"], current.reference_ua);

    // MIM arrays
    let unit = MimCap::new(targets.mim.unit_um, targets.mim.unit_um, 1).map_err(|e| format!("mim: {e}"))?;
    let unit_f = crate::analysis::amplifier::mim_value(&unit, pdk::MimCorner::Nominal).0;
    let ca_units = (targets.mim.ca_pf * 1e-12 / unit_f).round().max(1.0) as i64;
    builder.record.capacitors.insert("Ca".into(), MimCap { units: ca_units, ..unit });
    builder.record.nets.insert("Ca".into(), vec!["v2".into(), "va".into()]);

    // Input pair: the fewest fingers that meet the offset goal
    let group = targets.group("pair")?;
    let finger_w = group.finger_w.ok_or("group.pair.finger_w: missing from the targets")?;
    let mut notes = String::new();
    let tt = targets.condition("tt", 27, targets.supply.vdd)?;
    let conditions = targets.every_condition()?;
    let mut fingers = PAIR_MIN_FINGERS;
    let offset_fingers = loop {
        set_pair(&mut builder, p, finger_w, group.l, fingers, tail, unit)?;
        let sigma = offset_of(&builder.record, tables, targets, &tt)?;
        if sigma <= targets.goal.offset_sigma_mv {
            let _ = writeln!(notes, "pair: {fingers} fingers of {finger_w} um per side give {sigma:.2} mV offset sigma");
            break fingers;
        }
        if fingers >= PAIR_MAX_FINGERS {
            let _ = writeln!(notes, "pair: {fingers} fingers per side still give {sigma:.2} mV, over the {} mV goal", targets.goal.offset_sigma_mv);
            break fingers;
        }
        fingers += 4;
    };

    // Trade pair area for headroom: a wide pair sits lower at ff and 125 C and squeezes the pair
    // and its sink, so step down until every device keeps 0.1 V with the given cascode bias
    let mut chosen = None;
    let mut fingers = offset_fingers;
    while fingers >= PAIR_MIN_FINGERS {
        set_pair(&mut builder, p, finger_w, group.l, fingers, tail, unit)?;
        let ncas_current = current.ncas_ua;
        let (least, worst) = cascode_bias_margin(&mut builder.record, tables, &conditions, ncas_current);
        let sigma = offset_of(&builder.record, tables, targets, &tt)?;
        if under_headroom(&[(worst.clone(), least)], targets.goal.headroom_v).is_empty() && sigma <= targets.goal.offset_sigma_max_mv {
            let _ = writeln!(
                notes,
                "pair: {fingers} fingers per side and {ncas_current:.2} uA in the ncas diode leave {least:.3} V at worst, with {sigma:.2} mV offset sigma"
            );
            chosen = Some(ncas_current);
            break;
        }
        let _ = writeln!(notes, "pair: {fingers} fingers per side leave {least:.3} V at worst, {worst} ({sigma:.2} mV offset sigma)");
        fingers -= 4;
    }
    let Some(ncas_current) = chosen else {
        return Err(format!(
            "{notes}headroom: no pair from {offset_fingers} down to {PAIR_MIN_FINGERS} fingers leaves {} V for every saturated device with offset sigma at most {} mV",
            targets.goal.headroom_v, targets.goal.offset_sigma_max_mv
        ));
    };
    builder.record.currents_ua.insert("MBC".into(), (ncas_current * 1e6).round() / 1e6);

    // Scale the feed of the ncas diode from the reference's pfet. The feed repeats MP2's finger, because the kit's models are binned by finger width and a
    // wider finger carries a different current density in weak inversion
    let reference_pfet = builder.record.device("MP2").map_err(|e| format!("{e} (the targets give no fixed MP2)"))?;
    let feed_fingers = (reference_pfet.fingers as f64 * ncas_current / current.reference_ua).round().max(1.0) as i64;
    let finger = um(reference_pfet.finger_width());
    let feed = Device::new(p, finger * feed_fingers as f64, um(reference_pfet.l), feed_fingers).map_err(|e| format!("MFC: {e}"))?;
    let fed = current.reference_ua * feed_fingers as f64 / reference_pfet.fingers as f64;
    builder.add("MFC", feed, ["ncas", "pgate", "VDD", "VDD"], fed);
    builder.record.currents_ua.insert("MBC".into(), (fed * 1e6).round() / 1e6);

    // Miller capacitor from the GBW goal, then checked against the bound (17)
    let gm1 = OperatingPoint::of(&builder.record, tables, &tt)?.gm("M12")?;
    let cm_goal = gm1 / (2.0 * PI * targets.goal.gbw_mhz * 1e6);
    let first_units = (cm_goal / unit_f).round().max(1.0) as i64;
    set_cap(&mut builder.record, "Cm", unit, first_units, ["v1", "OUT"]);
    set_cap(&mut builder.record, "Cx", unit, first_units, ["xs", "VDD"]);
    let point = OperatingPoint::of(&builder.record, tables, &tt)?.paper_point(wiring)?;
    if !point.stable17() {
        return Err(format!(
            "bound (17): GBW {:.3} MHz is not under {:.3} MHz, (Ai A2h + gmf/gm3 - Ai gm2 Ra C2/Ca) gm3/CL at tt with Ai = {:.3}, A2h = {:.2}",
            point.gbw_hz() / 1e6,
            point.bound17() / (2.0 * PI * 1e6),
            point.ai,
            point.a2h()
        ));
    }

    // Close the phase and gain margins at tt, ss and ff by adding Cm and Cx units
    let mut closed = false;
    for units in first_units..=first_units + CM_EXTRA_UNITS {
        set_cap(&mut builder.record, "Cm", unit, units, ["v1", "OUT"]);
        set_cap(&mut builder.record, "Cx", unit, units, ["xs", "VDD"]);
        if phase_margins_met(&builder.record, tables, targets, wiring)?.is_empty() {
            if units > first_units {
                let _ = writeln!(notes, "Cm: {units} units instead of {first_units} close the phase margin");
            }
            closed = true;
            break;
        }
    }
    if !closed {
        let misses = phase_margins_met(&builder.record, tables, targets, wiring)?;
        return Err(format!("phase margin: {} with {CM_EXTRA_UNITS} Cm units added", misses.join(", ")));
    }

    let record = builder.record;
    let report = check(&record, tables, targets, wiring).map_err(|e| format!("{notes}{e}"))?;
    Ok(Sized { record, report: format!("{notes}{report}") })
}

fn set_pair(builder: &mut Builder, kind: DeviceKind, finger_w: f64, l: f64, fingers: i64, tail: f64, unit: MimCap) -> Result<(), String> {
    let pair = Device::new(kind, finger_w * fingers as f64, l, fingers).map_err(|e| format!("M11: {e}"))?;
    builder.add("M11", pair, ["f1", "INN", "tail", "tail"], tail / 2.0);
    builder.add("M12", pair, ["f2", "INP", "tail", "tail"], tail / 2.0);
    if !builder.record.capacitors.contains_key("Cm") {
        set_cap(&mut builder.record, "Cm", unit, 1, ["v1", "OUT"]);
        set_cap(&mut builder.record, "Cx", unit, 1, ["xs", "VDD"]);
    }
    Ok(())
}

fn offset_of(record: &Record, tables: &Tables, targets: &Targets, tt: &Condition) -> Result<f64, String> {
    let point = OperatingPoint::of(record, tables, tt)?;
    Ok(offset_budget(&point, targets)?.last().expect("total").1)
}

/// The least margin over the 18 points (over every saturated device) with the given current
/// in the ncas diode, and where it lies.
fn cascode_bias_margin(record: &mut Record, tables: &Tables, conditions: &[Condition], ncas_ua: f64) -> (f64, String) {
    record.currents_ua.insert("MBC".into(), (ncas_ua * 1e6).round() / 1e6);
    let mut least = (f64::INFINITY, String::new());
    for condition in conditions {
        match OperatingPoint::of(record, tables, condition) {
            Ok(point) => {
                let (name, margin) = point.margins()[0].clone();
                if margin < least.0 {
                    least = (margin, format!("{name} at {}", condition.label()));
                }
            }
            Err(e) => least = (f64::NEG_INFINITY, e),
        }
    }
    least
}

fn set_cap(record: &mut Record, name: &str, unit: MimCap, units: i64, nets: [&str; 2]) {
    record.capacitors.insert(name.to_string(), MimCap { units, ..unit });
    record.nets.insert(name.to_string(), nets.iter().map(|n| n.to_string()).collect());
}

/// The points at which the gain margin is held to its goal: every corner, temperature and
/// supply.
pub fn gain_margin_conditions(targets: &Targets) -> Result<Vec<Condition>, String> {
    let mut list = Vec::new();
    for corner in CORNERS {
        for temp in TEMPS {
            for vdd in [targets.supply.vdd_low, targets.supply.vdd] {
                list.push(targets.condition(corner, temp, vdd)?);
            }
        }
    }
    Ok(list)
}

/// The least gain margin and where it lies; the first of equal ones, and the first NaN before
/// any number, so that a margin that could not be read is never passed over.
pub fn least_gain_margin(margins: &[(String, f64)]) -> Option<(String, f64)> {
    let mut least: Option<(String, f64)> = None;
    for (place, margin) in margins {
        let lower = |value: f64| !value.is_nan() && (margin.is_nan() || *margin < value);
        if least.as_ref().is_none_or(|(_, value)| lower(*value)) {
            least = Some((place.clone(), *margin));
        }
    }
    least
}

/// The node model's gain margin at every point of `gain_margin_conditions`.
pub fn gain_margins(record: &Record, tables: &Tables, targets: &Targets, wiring: &Wiring) -> Result<Vec<(String, f64)>, String> {
    let mut margins = Vec::new();
    for condition in gain_margin_conditions(targets)? {
        let figures = OperatingPoint::of(record, tables, &condition)?.loop_figures(wiring)?;
        margins.push((condition.label(), figures.gain_margin_db));
    }
    Ok(margins)
}

/// Refuses a gain margin under the goal, naming the least one.
pub fn gain_margin_met(margins: &[(String, f64)], goal_db: f64) -> Result<(), String> {
    let (place, least) = least_gain_margin(margins).ok_or("no gain margin to judge")?;
    if least.is_nan() || least < goal_db {
        return Err(format!("gain margin {least:.1} dB at {place} is under {goal_db} dB"));
    }
    Ok(())
}

/// Phase margins under their goals at tt, ss and ff (27 C, nominal supply), and gain margins
/// under theirs at every point of `gain_margin_conditions`.
fn phase_margins_met(record: &Record, tables: &Tables, targets: &Targets, wiring: &Wiring) -> Result<Vec<String>, String> {
    let mut misses = Vec::new();
    for corner in CORNERS {
        let condition = targets.condition(corner, 27, targets.supply.vdd)?;
        let point = OperatingPoint::of(record, tables, &condition)?;
        let figures = point.loop_figures(wiring)?;
        let goal = if corner == "tt" { targets.goal.pm_tt_deg } else { targets.goal.pm_corner_deg };
        if figures.pm_deg < goal {
            misses.push(format!("{:.1} deg at {corner}, under {goal} deg", figures.pm_deg));
        }
        if point.closed_loop_growth(wiring)? >= 1.0 {
            misses.push(format!("a growing mode of the closed loop at {corner}"));
        }
    }
    if let Err(e) = gain_margin_met(&gain_margins(record, tables, targets, wiring)?, targets.goal.gain_margin_db) {
        misses.push(e);
    }
    Ok(misses)
}

/// The devices whose margin lies under the goal, or is not a number.
pub fn under_headroom(margins: &[(String, f64)], goal: f64) -> Vec<(String, f64)> {
    margins
        .iter()
        .filter(|(_, margin)| !margin.is_finite() || *margin < goal)
        .cloned()
        .collect()
}

/// Checks a record against the goals and returns the report of its predicted figures.
/// A wrong loop sign, a saturated device under the headroom goal at any of the 18 points,
/// or a phase margin under its goal refuses the record.
pub fn check(record: &Record, tables: &Tables, targets: &Targets, wiring: &Wiring) -> Result<String, String> {
    let mut text = String::new();
    let mut refusals = Vec::new();

    // Predicted figures at the three corners
    let _ = writeln!(text, "\nPredicted at 27 C and {} V (node model)", targets.supply.vdd);
    let _ = writeln!(
        text,
        "{:<6} {:>9} {:>9} {:>9} {:>9} {:>8} {:>8} {:>7} {:>8} {:>9} {:>8} {:>6} {:>6}",
        "corner", "GBW MHz", "UGF MHz", "pnd2 MHz", "pnd3 MHz", "PM deg", "PM(25)", "GM dB", "DC dB", "PSRR dB", "Iq uA", "Ai", "A2h"
    );
    for corner in CORNERS {
        let condition = targets.condition(corner, 27, targets.supply.vdd)?;
        let growth = OperatingPoint::of(record, tables, &condition).and_then(|point| point.closed_loop_growth(wiring));
        match growth {
            Ok(growth) if growth >= 1.0 => refusals.push(format!(
                "closed loop at {corner} does not settle after a supply step (late ripple {growth:.3e} times the early), a growing mode that the loop gain's margin does not show"
            )),
            Ok(_) => (),
            Err(e) => refusals.push(e),
        }
        let prediction = match predict(record, tables, &condition, wiring) {
            Ok(prediction) => prediction,
            Err(e) => {
                refusals.push(e);
                continue;
            }
        };
        let paper = &prediction.paper;
        let figures = &prediction.loop_figures;
        let _ = writeln!(
            text,
            "{corner:<6} {:>9.3} {:>9.3} {:>9.3} {:>9.2} {:>8.1} {:>8.1} {:>7.1} {:>8.1} {:>9.1} {:>8.1} {:>6.3} {:>6.2}",
            paper.gbw_hz() / 1e6,
            figures.ugf_hz / 1e6,
            paper.p_nd2_hz() / 1e6,
            paper.p_nd3_hz() / 1e6,
            figures.pm_deg,
            paper.pm25_deg(),
            figures.gain_margin_db,
            figures.dc_gain_db,
            prediction.psrr_10k_db,
            prediction.iq_ua,
            paper.ai,
            paper.a2h()
        );
        let goal = if corner == "tt" { targets.goal.pm_tt_deg } else { targets.goal.pm_corner_deg };
        if figures.pm_deg < goal {
            refusals.push(format!("phase margin {:.1} deg at {corner} is under {goal} deg", figures.pm_deg));
        }
        if prediction.iq_ua > targets.goal.iq_max_ua {
            refusals.push(format!("Iq {:.1} uA at {corner} is over {} uA", prediction.iq_ua, targets.goal.iq_max_ua));
        }
        if corner == "tt" {
            let c2 = prediction.point.node_capacitance("v2", &["Ca"], wiring)?;
            let r2 = paper.r2;
            let _ = writeln!(
                text,
                "       gm1 {:.2} uS, Cm {:.3} pF, Cm by (26) {:.3} pF, Ca {:.3} pF, C1 {:.3} pF, C2 {:.3} pF, R2 {:.2} MOhm, Ra {:.1} kOhm, bound (17) {:.3} MHz",
                paper.gm1 * 1e6,
                paper.cm * 1e12,
                paper.cm26() * 1e12,
                paper.ca * 1e12,
                paper.c1 * 1e12,
                c2 * 1e12,
                r2 / 1e6,
                paper.ra / 1e3,
                paper.bound17() / (2.0 * PI * 1e6)
            );
            if c2 > targets.goal.c2_max_pf * 1e-12 {
                refusals.push(format!("C2 {:.3} pF is over {} pF", c2 * 1e12, targets.goal.c2_max_pf));
            }
            if r2 < targets.goal.r2_min_mohm * 1e6 {
                refusals.push(format!("R2 {:.2} MOhm is under {} MOhm", r2 / 1e6, targets.goal.r2_min_mohm));
            }

            // Offset and output-current budgets
            let _ = writeln!(text, "\nOffset sigma at tt, 27 C (each term times its gm over gm1)");
            for (name, value) in offset_budget(&prediction.point, targets)? {
                let _ = writeln!(text, "  {name:<20} {value:.2} mV");
            }
            let (shares, relative) = iq_variance(&prediction.point, targets)?;
            let _ = writeln!(
                text,
                "\nOutput current sigma at tt, 27 C: {:.1} percent ({:.1} uA of Iq); share of its variance",
                relative * 100.0,
                relative * prediction.point.device("M30")?.id * 1e6
            );
            for (name, share) in shares {
                let _ = writeln!(text, "  {name:<6} {:.0} percent", share * 100.0);
            }
        }
    }

    // Gain margin at every corner, temperature and supply
    let _ = writeln!(text, "\nGain margin (node model), goal {} dB", targets.goal.gain_margin_db);
    match gain_margins(record, tables, targets, wiring) {
        Ok(margins) => {
            for (place, margin) in &margins {
                let _ = writeln!(text, "  {place:<22} {margin:.1} dB");
            }
            if let Err(e) = gain_margin_met(&margins, targets.goal.gain_margin_db) {
                refusals.push(e);
            }
        }
        Err(e) => refusals.push(e),
    }

    // Distinct finger sizes
    let sizes = finger_sizes(record);
    let _ = writeln!(text, "\nDistinct finger sizes: {} (at most {})", sizes.len(), targets.goal.max_finger_sizes);
    if sizes.len() > targets.goal.max_finger_sizes {
        refusals.push(format!("{} distinct finger sizes, over {}", sizes.len(), targets.goal.max_finger_sizes));
    }

    // Headroom at every corner, temperature and supply
    let _ = writeln!(text, "\nHeadroom: least margin |Vds| - Vdsat of a saturated device, with Iq");
    let _ = writeln!(text, "{:<6} {:>5} {:>6} {:>6} {:>6} {:>6} {:>7} {:>7}  {}", "corner", "temp", "vdd", "tail", "f2", "v1", "Iq uA", "margin", "device");
    for condition in targets.every_condition()? {
        let point = match OperatingPoint::of(record, tables, &condition) {
            Ok(point) => point,
            Err(e) => {
                refusals.push(format!("{}: {e}", condition.label()));
                continue;
            }
        };
        let (device, margin) = point.margins()[0].clone();
        let _ = writeln!(
            text,
            "{:<6} {:>5} {:>6.2} {:>6.3} {:>6.3} {:>6.3} {:>7.1} {:>7.3}  {device}",
            condition.corner,
            condition.temp,
            condition.vdd,
            point.nodes["tail"],
            point.nodes["f2"],
            point.nodes["v1"],
            point.iq(record) * 1e6,
            margin
        );
        for (name, margin) in under_headroom(&point.margins(), targets.goal.headroom_v) {
            refusals.push(format!("{name} keeps {margin:.3} V at {}, under {} V", condition.label(), targets.goal.headroom_v));
        }
    }

    if refusals.is_empty() {
        Ok(text)
    } else {
        Err(format!("{text}\nrefused:\n  {}", refusals.join("\n  ")))
    }
}
