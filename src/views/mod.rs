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
    let sign = if nm < 0 { "-" } else { "" };
    let nm = nm.abs();
    let whole = nm / 1000;
    let frac = nm % 1000;
    if frac == 0 {
        format!("{sign}{whole}")
    } else {
        let digits = format!("{frac:03}");
        format!("{sign}{whole}.{}", digits.trim_end_matches('0'))
    }
}
