// Node model of the ACBC amplifier

use std::collections::BTreeMap;
use std::f64::consts::PI;
use std::fmt::Write as _;
use std::path::Path;
use std::sync::atomic::{AtomicUsize, Ordering};

use crate::analysis::complex::Complex;
use crate::analysis::gmid::{Bias, Tables};
use crate::analysis::loopgain::{self, LoopFigures};
use crate::analysis::network::{log_sweep, Network, GROUND};
use crate::analysis::ngspice;
use crate::analysis::paper::Point;
use crate::analysis::wiring::Wiring;
use crate::pdk::{self, DeviceKind, MimCap};
use crate::sizing::Record;

/// Drain junction capacitance per um of finger width, at a reverse bias of about 0.5 V.
/// Estimated from the kit's area and sidewall junction parameters for a drain strip
/// shared by two fingers, because the schematic's devices carry no drain area.
pub const JUNCTION_F_PER_UM_N: f64 = 0.25e-15;
pub const JUNCTION_F_PER_UM_P: f64 = 0.15e-15;

/// Capacitance of a MIM bottom plate (met3) to the substrate per um2, estimated.
pub const MIM_BOTTOM_F_PER_UM2: f64 = 0.035e-15;

/// Sweep of every node-model loop gain.
pub const SWEEP: (f64, f64, u32) = (1e-3, 1e9, 50);

/// Time step and count of the closed-loop step (20 us).
pub const SETTLE: (f64, usize) = (2e-9, 10_000);

/// Ripple on OUT under which the closed loop counts as settled, for a 1 V supply step.
pub const SETTLED_V: f64 = 1e-9;

/// Inner nets of the bias reference and its start-up leg, which the node model leaves out.
pub const REFERENCE_NETS: [&str; 6] = ["pgate", "ngate", "rs", "kick", "pu1", "pu2"];

/// One corner, temperature and supply of the amplifier.
#[derive(Clone, Debug, PartialEq)]
pub struct Condition {
    pub corner: String,
    pub temp: i32,
    pub vdd: f64,
    pub vcm: f64,
    pub cload: f64,
    /// Reference current against its value at tt, 27 C and 1.2 V.
    pub scale: f64,
}

impl Condition {
    pub fn label(&self) -> String {
        format!("{} {} C {} V", self.corner, self.temp, self.vdd)
    }

    /// The MIM corner that goes with the transistor corner (ss with high, ff with low).
    pub fn mim_corner(&self) -> pdk::MimCorner {
        match self.corner.as_str() {
            "ss" => pdk::MimCorner::High,
            "ff" => pdk::MimCorner::Low,
            _ => pdk::MimCorner::Nominal,
        }
    }
}

/// One transistor at its operating point.
#[derive(Clone, Debug, PartialEq)]
pub struct Operating {
    pub name: String,
    pub kind: DeviceKind,
    pub nets: Vec<String>,
    pub id: f64,
    pub w_um: f64,
    pub l_um: f64,
    pub bias: Bias,
    pub vds: f64,
}

impl Operating {
    pub fn gm(&self) -> f64 {
        self.bias.gm_id * self.id
    }

    pub fn gds(&self) -> f64 {
        self.bias.gds_id * self.id
    }

    pub fn is_diode(&self) -> bool {
        self.nets[0] == self.nets[1]
    }

    /// Drain-source voltage over the saturation voltage.
    pub fn margin(&self) -> f64 {
        self.vds.abs() - self.bias.vdsat
    }
}

/// Node voltages and every transistor's bias at one condition.
#[derive(Clone, Debug, PartialEq)]
pub struct OperatingPoint {
    pub condition: Condition,
    pub nodes: BTreeMap<String, f64>,
    pub devices: BTreeMap<String, Operating>,
    pub capacitors: BTreeMap<String, (f64, f64, Vec<String>)>,
}

/// The capacitance of a MIM array at a corner, and its area in um2.
pub fn mim_value(cap: &MimCap, corner: pdk::MimCorner) -> (f64, f64) {
    let (density, dw) = corner.density_and_growth();
    let w = cap.unit_w as f64 / 1000.0 + dw;
    let l = cap.unit_l as f64 / 1000.0 + dw;
    let area = (cap.unit_w as f64 / 1000.0) * (cap.unit_l as f64 / 1000.0) * cap.units as f64;
    (density * w * l * cap.units as f64, area)
}

fn um(nm: i64) -> f64 {
    nm as f64 / 1000.0
}

impl OperatingPoint {
    /// Works out the node voltages of the amplifier from the record, device by device.
    pub fn of(record: &Record, tables: &Tables, condition: &Condition) -> Result<OperatingPoint, String> {
        let mut point = OperatingPoint {
            condition: condition.clone(),
            nodes: BTreeMap::new(),
            devices: BTreeMap::new(),
            capacitors: BTreeMap::new(),
        };
        let vdd = condition.vdd;
        for (net, volts) in [("VDD", vdd), ("VSS", 0.0), ("INP", condition.vcm), ("INN", condition.vcm), ("OUT", condition.vcm)] {
            point.nodes.insert(net.to_string(), volts);
        }

        // Gate-source voltage of a device at its current, with the body bias given
        let vgs = |name: &str, vsb: f64| -> Result<Bias, String> {
            let device = record.device(name).map_err(|e| e.to_string())?;
            let id = record.current_ua(name).map_err(|e| e.to_string())? * 1e-6 * condition.scale;
            let table = tables.of(device.kind)?;
            table
                .at_current(&condition.corner, condition.temp, device.l, vsb, id / um(device.w))
                .map_err(|e| format!("{name}: {e}"))
        };

        // Walk the nodes from the rails inwards
        let tail = condition.vcm + vgs("M11", 0.0)?.vgs;
        point.nodes.insert("tail".into(), tail);
        let ncas = vgs("MBC", 0.0)?.vgs;
        point.nodes.insert("ncas".into(), ncas);
        point.nodes.insert("nbias".into(), vgs("MBN", 0.0)?.vgs);
        point.nodes.insert("pbias".into(), vdd - vgs("MBP", 0.0)?.vgs);
        for (node, cascode) in [("f1", "M15"), ("f2", "M16"), ("xs", "Mx"), ("ys", "My")] {
            let mut source: f64 = 0.2;
            for _ in 0..20 {
                source = (ncas - vgs(cascode, source.clamp(0.0, 0.4))?.vgs).max(0.0);
            }
            point.nodes.insert(node.into(), source);
        }
        point.nodes.insert("n1a".into(), vdd - vgs("M17", 0.0)?.vgs);
        point.nodes.insert("v1".into(), vdd - vgs("Mi", 0.0)?.vgs);
        point.nodes.insert("vi".into(), vgs("Mi0", 0.0)?.vgs);
        point.nodes.insert("v2".into(), vgs("M3", 0.0)?.vgs);
        point.nodes.insert("va".into(), vdd - vgs("Ma1", 0.0)?.vgs);

        // Bias every transistor at its source voltage, leaving out the reference and its
        // feeds, whose branch current the condition's scale already stands for
        for (name, device) in &record.devices {
            let nets = record.nets_of(name).map_err(|e| e.to_string())?.to_vec();
            if nets.iter().any(|net| REFERENCE_NETS.contains(&net.as_str())) {
                continue;
            }
            let volts = |net: &str| {
                point
                    .nodes
                    .get(net)
                    .copied()
                    .ok_or_else(|| format!("{name}: no voltage for net '{net}'"))
            };
            let (drain, source, bulk) = (volts(&nets[0])?, volts(&nets[2])?, volts(&nets[3])?);
            let vsb = if device.kind.is_pmos() { bulk - source } else { source - bulk };
            let bias = vgs(name, vsb.max(0.0))?;
            point.devices.insert(
                name.clone(),
                Operating {
                    name: name.clone(),
                    kind: device.kind,
                    nets,
                    id: record.current_ua(name).map_err(|e| e.to_string())? * 1e-6 * condition.scale,
                    w_um: um(device.w),
                    l_um: um(device.l),
                    bias,
                    vds: drain - source,
                },
            );
        }
        point.add_capacitors(record)?;
        Ok(point)
    }

    /// The operating point that a run of the op bench printed: node voltages, and each device's
    /// current, gm, gds, cgg and cgd, in place of the tables' estimates.
    pub fn from_run(record: &Record, figures: &BTreeMap<String, f64>, condition: &Condition) -> Result<OperatingPoint, String> {
        let figure = |name: &str| figures.get(name).copied().ok_or_else(|| format!("the run printed no '{name}'"));
        let mut point = OperatingPoint {
            condition: condition.clone(),
            nodes: BTreeMap::new(),
            devices: BTreeMap::new(),
            capacitors: BTreeMap::new(),
        };
        let out = condition.vcm + figure("offset_mv")? * 1e-3;
        for (net, volts) in [("VDD", condition.vdd), ("VSS", 0.0), ("INP", condition.vcm), ("INN", out), ("OUT", out)] {
            point.nodes.insert(net.to_string(), volts);
        }
        for name in figures.keys() {
            if let Some(net) = name.strip_prefix("v_") {
                point.nodes.insert(net.to_string(), figure(name)?);
            }
        }

        // Every device of the node model at its printed bias
        for (name, device) in &record.devices {
            let nets = record.nets_of(name).map_err(|e| e.to_string())?.to_vec();
            if nets.iter().any(|net| REFERENCE_NETS.contains(&net.as_str())) {
                continue;
            }
            let key = name.to_lowercase();
            let volts = |net: &str| point.nodes.get(net).copied().ok_or_else(|| format!("{name}: no voltage for net '{net}'"));
            let (drain, gate, source) = (volts(&nets[0])?, volts(&nets[1])?, volts(&nets[2])?);
            let id = figure(&format!("id_{key}"))? * 1e-6;
            if !(id > 0.0) {
                return Err(format!("{name}: the run gives no drain current"));
            }
            let w_um = um(device.w);
            let bias = Bias {
                vgs: (gate - source).abs(),
                id_um: id / w_um,
                gm_id: figure(&format!("gm_{key}"))? * 1e-6 / id,
                gds_id: figure(&format!("gds_{key}"))? * 1e-6 / id,
                vdsat: figure(&format!("vdsat_{key}"))?,
                cgg_um: figure(&format!("cgg_{key}"))? * 1e-15 / w_um,
                cgd_um: figure(&format!("cgd_{key}"))? * 1e-15 / w_um,
            };
            point.devices.insert(
                name.clone(),
                Operating { name: name.clone(), kind: device.kind, nets, id, w_um, l_um: um(device.l), bias, vds: drain - source },
            );
        }
        point.add_capacitors(record)?;
        Ok(point)
    }

    /// Every MIM array of the record at the condition's MIM corner.
    fn add_capacitors(&mut self, record: &Record) -> Result<(), String> {
        for (name, cap) in &record.capacitors {
            let nets = record.nets_of(name).map_err(|e| e.to_string())?.to_vec();
            let (value, area) = mim_value(cap, self.condition.mim_corner());
            self.capacitors.insert(name.clone(), (value, area, nets));
        }
        Ok(())
    }

    pub fn device(&self, name: &str) -> Result<&Operating, String> {
        self.devices.get(name).ok_or_else(|| format!("no device {name} in the operating point"))
    }

    pub fn gm(&self, name: &str) -> Result<f64, String> {
        Ok(self.device(name)?.gm())
    }

    /// Supply current: every pfet of the record whose source is VDD, the reference and its
    /// feeds included, at its design current times the condition's scale.
    pub fn iq(&self, record: &Record) -> f64 {
        record
            .devices
            .iter()
            .filter(|(name, device)| device.kind.is_pmos() && record.nets.get(*name).is_some_and(|nets| nets[2] == "VDD"))
            .filter_map(|(name, _)| record.currents_ua.get(name))
            .map(|ua| ua * 1e-6 * self.condition.scale)
            .sum()
    }

    /// Saturated devices that are not diodes, with their margins, smallest first.
    pub fn margins(&self) -> Vec<(String, f64)> {
        let mut list: Vec<(String, f64)> = self
            .devices
            .values()
            .filter(|d| !d.is_diode())
            .map(|d| (d.name.clone(), d.margin()))
            .collect();
        list.sort_by(|a, b| a.1.total_cmp(&b.1));
        list
    }

    /// The linear network of the amplifier with the wiring budget on every inner node. With
    /// `closed`, INN is OUT (the buffer) and VDD carries the stimulus; otherwise the loop is
    /// broken at the gate of M11, which is driven, and OUT carries a copy of that gate's
    /// capacitance. An inner node that the budget does not name is an error.
    pub fn network(&self, closed: bool, wiring: &Wiring) -> Result<Network, String> {
        let mut net = Network::new();
        let ac = |name: &str| -> String {
            match name {
                "VSS" | "nbias" | "ncas" | "INP" => GROUND.to_string(),
                "VDD" | "pbias" => "vdd".to_string(),
                "INN" if closed => "OUT".to_string(),
                other => other.to_string(),
            }
        };

        // Transistors: gm, gds, gate and junction capacitance
        for device in self.devices.values() {
            let (d, g, s, b) = (ac(&device.nets[0]), ac(&device.nets[1]), ac(&device.nets[2]), ac(&device.nets[3]));
            if d == s {
                continue;
            }
            net.mos(&device.name, &d, &g, &s, device.gm(), device.gds());
            let cgd = device.bias.cgd_um * device.w_um;
            let cgs = (device.bias.cgg_um * device.w_um - cgd).max(0.0);
            if g != s {
                net.capacitor(&format!("{}_gs", device.name), &g, &s, cgs);
            }
            if g != d && cgd > 0.0 {
                net.capacitor(&format!("{}_gd", device.name), &g, &d, cgd);
            }
            let junction = if device.kind.is_pmos() { JUNCTION_F_PER_UM_P } else { JUNCTION_F_PER_UM_N };
            if d != b {
                net.capacitor(&format!("{}_db", device.name), &d, &b, junction * device.w_um);
            }
            if !closed && device.nets[1] == "INN" {
                net.capacitor(&format!("{}_gs_copy", device.name), "OUT", &s, cgs);
            }
        }

        // MIM arrays, top plate first, bottom plate to the substrate
        for (name, (value, area, nets)) in &self.capacitors {
            let (top, bottom) = (ac(&nets[0]), ac(&nets[1]));
            net.capacitor(name, &top, &bottom, *value);
            if bottom != GROUND {
                net.capacitor(&format!("{name}_bottom"), &bottom, GROUND, MIM_BOTTOM_F_PER_UM2 * area);
            }
        }

        // Load and wiring
        net.capacitor("cload", "OUT", GROUND, self.condition.cload);
        let inner: Vec<String> = net
            .nodes()
            .into_iter()
            .filter(|n| !matches!(n.as_str(), "vdd" | "INN" | "OUT"))
            .collect();
        for node in inner {
            let farads = wiring
                .farads(&node)
                .ok_or_else(|| format!("node model: inner node '{node}' has no value in the wiring budget {}", wiring.source))?;
            net.capacitor(&format!("wire_{node}"), &node, GROUND, farads);
        }

        if closed {
            net.drive("vdd", 1.0);
        } else {
            net.drive("vdd", 0.0);
            net.drive("INN", 1.0);
        }
        Ok(net)
    }

    /// Loop gain T = -V(OUT) / V(INN) with the loop broken at the gate of M11.
    pub fn loop_figures(&self, wiring: &Wiring) -> Result<LoopFigures, String> {
        let freqs = log_sweep(SWEEP.0, SWEEP.1, SWEEP.2);
        let values: Vec<Complex> = self.network(false, wiring)?.response("OUT", &freqs)?.into_iter().map(|v| -v).collect();
        loopgain::measure(&freqs, &values).map_err(|e| format!("node model at {}: {e}", self.condition.label()))
    }

    /// Steps the supply of the closed buffer and compares the ripple on OUT late in the run
    /// with the ripple early in it. A ratio of 1 or more means a growing mode, such as a pole
    /// pair of the inner Miller loop in the right half-plane, which the loop gain's margin
    /// does not show. Returns the ratio.
    pub fn closed_loop_growth(&self, wiring: &Wiring) -> Result<f64, String> {
        let (step, count) = SETTLE;
        let response = match self.network(true, wiring)?.step_response("OUT", step, count) {
            Ok(response) => response,
            Err(e) if e.contains("overflowed") => return Ok(f64::INFINITY),
            Err(e) => return Err(e),
        };
        let swing = |from: usize, to: usize| {
            let window = &response[from..to];
            let high = window.iter().copied().fold(f64::NEG_INFINITY, f64::max);
            let low = window.iter().copied().fold(f64::INFINITY, f64::min);
            high - low
        };
        let early = swing(count / 10, 3 * count / 10);
        let late = swing(9 * count / 10, count);
        if late < SETTLED_V {
            return Ok(0.0);
        }
        Ok(late / early.max(SETTLED_V))
    }

    /// Supply rejection -20 log10 |V(OUT) / V(VDD)| of the buffer at one frequency.
    pub fn psrr_db(&self, hz: f64, wiring: &Wiring) -> Result<f64, String> {
        let out = self.network(true, wiring)?.solve(hz)?.get("OUT").copied().ok_or("no OUT node")?;
        Ok(-out.db())
    }

    /// Total capacitance on a node, leaving out the named elements.
    pub fn node_capacitance(&self, node: &str, except: &[&str], wiring: &Wiring) -> Result<f64, String> {
        Ok(self
            .network(false, wiring)?
            .elements
            .iter()
            .filter(|e| (e.a == node || e.b == node) && !except.contains(&e.name.as_str()))
            .filter_map(|e| match e.branch {
                crate::analysis::network::Branch::Capacitance(c) => Some(c),
                _ => None,
            })
            .sum())
    }

    /// DC resistance of a node with the loop open and the input at rest, found by injecting 1 A.
    pub fn node_resistance(&self, node: &str, wiring: &Wiring) -> Result<f64, String> {
        let mut net = self.network(false, wiring)?;
        net.drive("INN", 0.0);
        net.drive("inject", 1.0);
        net.vccs("inject", GROUND, node, "inject", GROUND, 1.0);
        net.solve(0.0)?
            .get(node)
            .map(|v| v.re)
            .ok_or_else(|| format!("no node {node}"))
    }

    /// The amplifier read as Fig. 1 of Peng and Sansen, for (5) and its equations.
    pub fn paper_point(&self, wiring: &Wiring) -> Result<Point, String> {
        let gm_i = self.gm("Mi")?;
        let gm_i0 = self.gm("Mi0")?;
        let cm = self.capacitors.get("Cm").ok_or("no Cm")?.0;
        let ca = self.capacitors.get("Ca").ok_or("no Ca")?.0;
        Ok(Point {
            gm1: self.gm("M12")?,
            gm2: self.gm("M2")?,
            gma: self.gm("Ma")?,
            gm3: self.gm("M3")?,
            gmf: self.gm("M30")?,
            r1: self.node_resistance("v1", wiring)?,
            r2: self.node_resistance("v2", wiring)?,
            r3: self.node_resistance("OUT", wiring)?,
            ra: self.node_resistance("va", wiring)?,
            c1: self.node_capacitance("v1", &["Cm"], wiring)?,
            c2: self.node_capacitance("v2", &["Ca"], wiring)?,
            c3: self.node_capacitance("OUT", &["Cm", "cload"], wiring)?,
            cm,
            ca,
            cl: self.condition.cload,
            ai: gm_i / gm_i0,
        })
    }
}

/// Largest difference in DC loop gain between the node model and its ngspice run.
pub const DC_GAIN_DB: f64 = 0.1;

/// Runs the node model's loop-gain network in ngspice and compares it with the Rust solution.
/// Returns both sets of figures, or them with every check that failed.
pub fn compare_with_ngspice(point: &OperatingPoint, wiring: &Wiring, ugf_percent: f64, pm_deg: f64) -> Result<String, String> {
    static RUNS: AtomicUsize = AtomicUsize::new(0);
    let run = RUNS.fetch_add(1, Ordering::Relaxed);
    let dir = std::env::temp_dir().join(format!("torab_node_model_{}_{run}", std::process::id()));
    let result = compare_in(point, wiring, &dir, ugf_percent, pm_deg);
    let _ = std::fs::remove_dir_all(&dir);
    result
}

fn compare_in(point: &OperatingPoint, wiring: &Wiring, dir: &Path, ugf_percent: f64, pm_deg: f64) -> Result<String, String> {
    // Simulate the same nodes
    let network = point.network(false, wiring)?;
    let title = format!("Node model of the ACBC amplifier at {}", point.condition.label());
    let deck = network.to_spice(&title, "OUT", SWEEP.0, SWEEP.1, SWEEP.2, "loop.dat");
    ngspice::run(&deck, dir, "loop.cir")?;
    let (freqs, values) = ngspice::read_ac(&dir.join("loop.dat"))?;
    let negated: Vec<Complex> = values.into_iter().map(|v| -v).collect();
    let spice = loopgain::measure(&freqs, &negated).map_err(|e| format!("ngspice run of the node model: {e}"))?;
    let model = point.loop_figures(wiring)?;

    // Compare every figure
    let ugf_error = 100.0 * (model.ugf_hz / spice.ugf_hz - 1.0);
    let pm_error = model.pm_deg - spice.pm_deg;
    let gain_error = model.dc_gain_db - spice.dc_gain_db;
    let mut text = String::new();
    let _ = writeln!(
        text,
        "{}: node model UGF {:.4} MHz PM {:.2} deg DC {:.2} dB, ngspice UGF {:.4} MHz PM {:.2} deg DC {:.2} dB ({ugf_error:+.3} %, {pm_error:+.3} deg, {gain_error:+.3} dB)",
        point.condition.label(),
        model.ugf_hz / 1e6,
        model.pm_deg,
        model.dc_gain_db,
        spice.ugf_hz / 1e6,
        spice.pm_deg,
        spice.dc_gain_db
    );
    let mut failures = Vec::new();
    if ugf_error.abs() > ugf_percent {
        failures.push(format!("UGF differs by {ugf_error:+.3} % (limit {ugf_percent} %)"));
    }
    if pm_error.abs() > pm_deg {
        failures.push(format!("PM differs by {pm_error:+.3} deg (limit {pm_deg} deg)"));
    }
    if gain_error.abs() > DC_GAIN_DB {
        failures.push(format!("DC gain differs by {gain_error:+.3} dB (limit {DC_GAIN_DB} dB)"));
    }
    if failures.is_empty() {
        Ok(text)
    } else {
        Err(format!("{text}{}", failures.join("\n")))
    }
}

/// Frequency of the pole of a node.
pub fn pole_hz(conductance: f64, capacitance: f64) -> f64 {
    conductance / (2.0 * PI * capacitance)
}
