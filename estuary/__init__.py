"""estuary-sizer tools."""
