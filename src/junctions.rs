// Junctions against extraction

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

/// Largest difference of a net's junction area or perimeter from the extracted figure, in percent.
pub const LIMIT_PERCENT: f64 = 5.0;

/// Drain and source junctions on one net, summed over a netlist's transistors (um2 and um).
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Junction {
    pub area: f64,
    pub perimeter: f64,
}

/// The junctions of one netlist by net. Keys are lowercase because SPICE names are not case
/// sensitive; each entry keeps the spelling that the netlist used first.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Totals {
    pub nets: BTreeMap<String, (String, Junction)>,
    pub transistors: usize,
    /// Transistors with drain and source on one net, left out of the totals
    pub shorted: usize,
}

impl Totals {
    fn add(&mut self, net: &str, area: f64, perimeter: f64) {
        let entry = self.nets.entry(net.to_lowercase()).or_insert_with(|| (net.to_string(), Junction::default()));
        entry.1.area += area;
        entry.1.perimeter += perimeter;
    }
}

/// Reads a netlist file and sums the junctions of its transistors by net.
pub fn read(path: &Path) -> Result<Totals, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    parse(&text).map_err(|e| format!("{}: {e}", path.display()))
}

/// Sums the junctions of a flat netlist by net. Every line must be a comment, a .subckt or
/// .ends line, a kit transistor with ad, as, pd and ps, another kit device, or a capacitor
/// or resistor; anything else is refused.
pub fn parse(text: &str) -> Result<Totals, String> {
    let mut totals = Totals::default();
    for (number, line) in logical_lines(text)? {
        let tokens: Vec<&str> = line.split_whitespace().collect();
        let first = tokens[0].to_lowercase();
        let at = |message: String| format!("line {number}: {message}");
        if first.starts_with('*') {
            continue;
        }
        if first.starts_with('.') {
            if [".subckt", ".ends", ".end"].contains(&first.as_str()) {
                continue;
            }
            return Err(at(format!("unexpected control line '{line}'")));
        }
        match first.chars().next() {
            Some('x') => instance(&tokens, &mut totals).map_err(at)?,
            Some('c') | Some('r') if tokens.len() >= 4 => {}
            _ => return Err(at(format!("cannot read '{line}'"))),
        }
    }
    if totals.transistors == 0 {
        return Err("no transistor in the netlist".to_string());
    }
    Ok(totals)
}

/// Joins continuation lines and drops blank ones, keeping the number of each line's start.
fn logical_lines(text: &str) -> Result<Vec<(usize, String)>, String> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if line.is_empty() {
            continue;
        }
        if let Some(rest) = line.strip_prefix('+') {
            let last = lines.last_mut().ok_or_else(|| format!("line {}: continuation with nothing before it", index + 1))?;
            last.1.push(' ');
            last.1.push_str(rest.trim());
        } else {
            lines.push((index + 1, line.to_string()));
        }
    }
    Ok(lines)
}

/// Reads one X line: a kit transistor adds its junctions, another kit device is passed over.
fn instance(tokens: &[&str], totals: &mut Totals) -> Result<(), String> {
    let line = tokens.join(" ");
    let first_parameter = tokens.iter().position(|t| t.contains('=')).unwrap_or(tokens.len());
    if first_parameter < 2 {
        return Err(format!("no model in '{line}'"));
    }
    let model = tokens[first_parameter - 1].to_lowercase();
    let nets = &tokens[1..first_parameter - 1];

    // Parameters, each once
    let mut parameters = BTreeMap::new();
    for token in &tokens[first_parameter..] {
        let (key, value) = token.split_once('=').ok_or_else(|| format!("'{token}' after the parameters in '{line}'"))?;
        if parameters.insert(key.to_lowercase(), value).is_some() {
            return Err(format!("{key} given twice in '{line}'"));
        }
    }

    let Some(kind) = model.strip_prefix("sky130_fd_pr__") else {
        return Err(format!("instance of {model}, which is no kit device; only flat netlists can be compared"));
    };
    if !kind.contains("fet") {
        return Ok(());
    }
    if nets.len() != 4 {
        return Err(format!("{} nets on a transistor, drain, gate, source and bulk expected, in '{line}'", nets.len()));
    }
    let value = |key: &str| -> Result<f64, String> {
        let text = parameters.get(key).ok_or_else(|| format!("transistor without {key} in '{line}'"))?;
        match text.parse::<f64>() {
            Ok(number) if number.is_finite() && number >= 0.0 => Ok(number),
            _ => Err(format!("{key}={text} is not a plain non-negative number in um or um2, in '{line}'")),
        }
    };
    let (ad, source_area, pd, ps) = (value("ad")?, value("as")?, value("pd")?, value("ps")?);
    totals.transistors += 1;

    // Leave out a shorted dummy: Magic gives such a device the whole diffusion of its node,
    // which the other devices on that node report again, so its figures count nothing real
    if nets[0].eq_ignore_ascii_case(nets[2]) {
        totals.shorted += 1;
        return Ok(());
    }
    totals.add(nets[0], ad, pd);
    totals.add(nets[2], source_area, ps);
    Ok(())
}

/// One net of the comparison; a net missing on one side has None there.
#[derive(Clone, Debug, PartialEq)]
pub struct NetRow {
    pub net: String,
    pub schematic: Option<Junction>,
    pub extracted: Option<Junction>,
}

/// Difference of the schematic's figure from the extracted one, in percent of the extracted one.
pub fn percent(schematic: f64, extracted: f64) -> f64 {
    if schematic == extracted {
        0.0
    } else if extracted == 0.0 {
        f64::INFINITY
    } else {
        (schematic - extracted) / extracted * 100.0
    }
}

impl NetRow {
    /// Area and perimeter differences in percent, when the net is on both sides.
    pub fn differences(&self) -> Option<(f64, f64)> {
        let (s, e) = (self.schematic?, self.extracted?);
        Some((percent(s.area, e.area), percent(s.perimeter, e.perimeter)))
    }

    pub fn line(&self) -> String {
        let figure = |j: Option<Junction>, unit: &str, pick: fn(&Junction) -> f64| match j {
            Some(j) => format!("{:.4} {unit}", pick(&j)),
            None => "none".to_string(),
        };
        let (area, perimeter) = match self.differences() {
            Some((a, p)) => (format!("{a:+.2} %"), format!("{p:+.2} %")),
            None => ("missing on one side".to_string(), "missing on one side".to_string()),
        };
        format!(
            "{}: area {} against {} extracted ({area}), perimeter {} against {} extracted ({perimeter})",
            self.net,
            figure(self.schematic, "um2", |j| j.area),
            figure(self.extracted, "um2", |j| j.area),
            figure(self.schematic, "um", |j| j.perimeter),
            figure(self.extracted, "um", |j| j.perimeter),
        )
    }
}

/// The comparison of two netlists, net by net.
#[derive(Clone, Debug, PartialEq)]
pub struct Comparison {
    pub rows: Vec<NetRow>,
    /// Shorted transistors left out of the schematic and the extracted netlist
    pub shorted: (usize, usize),
    /// Net, figure ("area" or "perimeter") and difference in percent of the largest difference
    pub worst: Option<(String, &'static str, f64)>,
    pub failures: Vec<String>,
}

impl Comparison {
    pub fn passed(&self) -> bool {
        self.failures.is_empty()
    }

    pub fn report(&self) -> String {
        let mut text = String::new();
        for row in &self.rows {
            let _ = writeln!(text, "{}", row.line());
        }
        let _ = writeln!(text, "shorted transistors left out: {} in the schematic, {} extracted", self.shorted.0, self.shorted.1);
        if let Some((net, figure, difference)) = &self.worst {
            let _ = writeln!(text, "worst: {net} {figure} {difference:+.2} %, limit {LIMIT_PERCENT} %");
        }
        text
    }
}

/// Compares the schematic's junctions with the extracted ones on every net of either side.
pub fn compare(schematic: &Totals, extracted: &Totals) -> Comparison {
    let mut keys: Vec<&String> = schematic.nets.keys().chain(extracted.nets.keys()).collect();
    keys.sort();
    keys.dedup();

    let mut rows = Vec::new();
    let mut worst: Option<(String, &'static str, f64)> = None;
    let mut failures = Vec::new();
    for key in keys {
        let (s, e) = (schematic.nets.get(key), extracted.nets.get(key));
        let net = s.or(e).map(|(name, _)| name.clone()).expect("listed net");
        let row = NetRow { net: net.clone(), schematic: s.map(|(_, j)| *j), extracted: e.map(|(_, j)| *j) };
        match row.differences() {
            Some((area, perimeter)) => {
                for (figure, difference) in [("area", area), ("perimeter", perimeter)] {
                    if worst.as_ref().map_or(true, |(_, _, w)| difference.abs() > w.abs()) {
                        worst = Some((net.clone(), figure, difference));
                    }
                    if difference.abs() > LIMIT_PERCENT {
                        failures.push(format!("{net}: {figure} {difference:+.2} %, past {LIMIT_PERCENT} %"));
                    }
                }
            }
            None if s.is_none() => failures.push(format!("{net}: junctions in the extracted netlist only")),
            None => failures.push(format!("{net}: junctions in the schematic only")),
        }
        rows.push(row);
    }
    Comparison { rows, shorted: (schematic.shorted, extracted.shorted), worst, failures }
}

/// Reads both netlists and compares them; the report is returned either way.
pub fn check(schematic: &Path, extracted: &Path) -> Result<Comparison, String> {
    let s = read(schematic)?;
    let e = read(extracted)?;
    Ok(compare(&s, &e))
}
