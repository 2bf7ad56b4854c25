// Wiring budget of the amplifier's nets

use std::collections::BTreeMap;
use std::path::Path;

/// Every signal and bias net that the budget must give, and no other.
pub const NETS: [&str; 15] = [
    "v1", "v2", "va", "vi", "n1a", "f1", "f2", "xs", "ys", "tail", "nbias", "ncas", "pbias", "pgate", "ngate",
];

/// One net's capacitance to ground in femtofarads, and how it was found.
#[derive(Clone, Debug, PartialEq)]
pub struct Entry {
    pub ff: f64,
    pub basis: String,
}

/// A capacitance to ground on every net of NETS, and the file it came from.
#[derive(Clone, Debug, PartialEq)]
pub struct Wiring {
    pub source: String,
    pub nets: BTreeMap<String, Entry>,
}

impl Wiring {
    pub fn read(path: &Path) -> Result<Wiring, String> {
        let source = path.display().to_string();
        let text = std::fs::read_to_string(path).map_err(|e| format!("{source}: cannot read the wiring budget: {e}"))?;
        Wiring::parse(&text, &source)
    }

    /// Reads the text of a budget; `source` names it in every error.
    pub fn parse(text: &str, source: &str) -> Result<Wiring, String> {
        let fail = |message: String| format!("{source}: {message}");
        let value: toml::Value = toml::from_str(text).map_err(|e| fail(e.to_string()))?;
        let table = value.as_table().ok_or_else(|| fail("not a table".to_string()))?;
        if let Some(key) = table.keys().find(|key| key.as_str() != "net") {
            return Err(fail(format!("unknown key '{key}'; the budget holds only [net.NAME] tables")));
        }
        let nets = table
            .get("net")
            .ok_or_else(|| fail("no [net.NAME] tables".to_string()))?
            .as_table()
            .ok_or_else(|| fail("net is not a table of nets".to_string()))?;

        // Each entry with its value and basis
        let mut entries = BTreeMap::new();
        for (name, fields) in nets {
            if !NETS.contains(&name.as_str()) {
                return Err(fail(format!("net.{name}: unknown net '{name}'; the budget holds {}", NETS.join(", "))));
            }
            let fields = fields.as_table().ok_or_else(|| fail(format!("net.{name}: not a table")))?;
            if let Some(key) = fields.keys().find(|key| !matches!(key.as_str(), "ff" | "basis")) {
                return Err(fail(format!("net.{name}.{key}: unknown field; an entry holds ff and basis")));
            }
            let ff = match fields.get("ff") {
                Some(toml::Value::Float(ff)) => *ff,
                Some(toml::Value::Integer(ff)) => *ff as f64,
                Some(other) => return Err(fail(format!("net.{name}.ff = {other} is not a number"))),
                None => return Err(fail(format!("net.{name}.ff: missing"))),
            };
            if !ff.is_finite() {
                return Err(fail(format!("net.{name}.ff = {ff} is not a finite number")));
            }
            if ff < 0.0 {
                return Err(fail(format!("net.{name}.ff = {ff} must not be negative")));
            }
            let basis = match fields.get("basis") {
                Some(toml::Value::String(basis)) if !basis.trim().is_empty() => basis.trim().to_string(),
                Some(toml::Value::String(_)) => return Err(fail(format!("net.{name}.basis is empty"))),
                Some(other) => return Err(fail(format!("net.{name}.basis = {other} is not a string"))),
                None => return Err(fail(format!("net.{name}.basis: missing"))),
            };
            entries.insert(name.clone(), Entry { ff, basis });
        }

        // Every net of the list
        let missing: Vec<&str> = NETS.iter().copied().filter(|net| !entries.contains_key(*net)).collect();
        if !missing.is_empty() {
            let names: Vec<String> = missing.iter().map(|net| format!("net.{net}")).collect();
            return Err(fail(format!("{} missing; the budget must give every net of {}", names.join(", "), NETS.join(", "))));
        }
        Ok(Wiring { source: source.to_string(), nets: entries })
    }

    /// Zero on every net, for a comparison with a netlist that carries no wiring.
    pub fn zero(reason: &str) -> Wiring {
        let nets = NETS
            .iter()
            .map(|net| (net.to_string(), Entry { ff: 0.0, basis: reason.to_string() }))
            .collect();
        Wiring { source: format!("zero budget ({reason})"), nets }
    }

    /// Capacitance of a net in farads, or None for a net the budget does not name.
    pub fn farads(&self, net: &str) -> Option<f64> {
        self.nets.get(net).map(|entry| entry.ff * 1e-15)
    }

    /// Sum of every net in femtofarads.
    pub fn total_ff(&self) -> f64 {
        self.nets.values().map(|entry| entry.ff).sum()
    }
}
