// Cell views

pub mod gds;
pub mod lef;
pub mod spice;

/// Largest size of any view of any cell, in bytes; a view must stay below it.
pub const VIEW_LIMIT_BYTES: u64 = 50 * 1024;

/// Refuses a view of 50 KB or more.
pub fn check_view_size(name: &str, bytes: u64) -> Result<(), String> {
    if bytes >= VIEW_LIMIT_BYTES {
        return Err(format!("{name}: {bytes} bytes, at or over the {VIEW_LIMIT_BYTES}-byte limit"));
    }
    Ok(())
}

/// Formats nanometres as micrometres with no trailing zeros.
pub fn um(nm: i64) -> String {
    decimal(nm, 3)
}

/// Formats square nanometres as square micrometres with no trailing zeros.
pub fn um2(nm2: i64) -> String {
    decimal(nm2, 6)
}

fn decimal(value: i64, digits: u32) -> String {
    let sign = if value < 0 { "-" } else { "" };
    let scale = 10i64.pow(digits);
    let value = value.abs();
    let whole = value / scale;
    let frac = value % scale;
    if frac == 0 {
        format!("{sign}{whole}")
    } else {
        let digits = format!("{frac:0width$}", width = digits as usize);
        format!("{sign}{whole}.{}", digits.trim_end_matches('0'))
    }
}
